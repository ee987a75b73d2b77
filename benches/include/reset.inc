* ------------------------------------------------------------------
* reset.inc  reset released after the start-up wait
* ------------------------------------------------------------------
* The common-mode loop runs fast while rst_n is low, so every bench holds
* reset for the start-up wait after the LO start, as the datasheet asks.

.param t_release=20n

Vrst rst_src 0 PWL(0 0 {t_release} 0 {t_release + 50p} {vdd})
Rrst rst_src rst_n 50
