loifmixer calibration bench, planted offsets of +38 mV and -38 mV
* ------------------------------------------------------------------
* cal_offset.sp  two offset searches near the ends of the range
* ------------------------------------------------------------------
* The supply and reference current are steady and the LO starts at 3 ns, as
* in the main bench's search. A bench current into if_p plants the offset,
* sized from R_IF (690 ohm, the load in parallel with the switch output
* resistance). R_IF moves with the corner, so the offset actually planted
* is the one read before release.
* Both searches run in one transient at the times in timing.inc. After the
* first, reset is asserted again (code zero) and the plant is reversed,
* and the second release waits the start-up time and keeps the clock phase
* of the first.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/sar.inc
.include benches/include/timing.inc

.param lo_start={cal_valid} rf_half=0
.param r_if=690 plant_offset=38m
.param plant={plant_offset / r_if}

* supply steady
Vdd  vdd 0    DC {vdd}
Iref vdd iref DC 50u

* planted offset, 55 uA each way
Iplant 0 if_p PWL(0 {plant} {cal_switch} {plant} {cal_switch + 50p} {-plant})

* reset, released for each search
Vrst rst_src 0 PWL(0 0 {cal_release_plus} 0 {cal_release_plus + 50p} {vdd}
+ {cal_switch} {vdd} {cal_switch + 50p} 0
+ {cal_release_minus} 0 {cal_release_minus + 50p} {vdd})
Rrst rst_src rst_n 50

.save v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 10p $&cal_stop 0 10p
wrdata cal_offset.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)
.endc
.end
