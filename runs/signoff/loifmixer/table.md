| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at typical, extracted core | at least 10 | 15.003 | dB | tt sample 1 | 15.003 | 15.27 | met on the schematic |
| Conversion gain at every corner, extracted core | at least 6 | 13.726 | dB | ff_hot sample 1 | 13.726 | 16.563 | met on the schematic |
| Differential IF at 30 MHz below the VDD tone | at least 30 | 58.425 | dB | ss_cold sample 2 | 58.425 | 65.943 | met on the schematic |
| Supply power after calibration | at most 9 | 5.6066 | mW | tt sample 2 | 5.3717 | 5.6066 | met on the schematic |
| Clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Magnitude of the IF offset after trim | at most 10 | 3.7188 | mV | ff_hot sample 1 | 0.81227 | 3.7188 | met on the schematic |
| IF offset before trim (printed) | no limit | 2.939 | mV | tt sample 1 | 1.7532 | 3.1337 | measured on the schematic (stretch) |
| Smaller of the two IF offset spans of the DAC | at least 40 | 55.978 | mV | ff_hot | 55.978 | 64.201 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 58.845 | deg | ss_cold | 58.845 | 66.482 | met on the schematic |
| IIP3 from block coefficients | at least -8 | 0.052012 | dBm | ss_cold | 0.052012 | 0.94293 | met on the schematic |
| Model conversion gain against the extracted core | at most 1 | 0.4822 | dB | ss_cold | 0.35116 | 0.4822 | met on the schematic |
| Residual within 10 mV over 1000 model draws | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic (stretch) |
| Double-sideband noise figure, estimate from frozen LO states | at most 12 | 6.239 | dB | tt | 6.239 | 6.239 | met on the schematic (stretch) |
| Self-checking bench failures | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst slack at the slow corner with 5% derate | at least 0 | 0.379 | ns | tt | 0.379 | 0.379 | met |
| Worst slack at the fast corner with 5% derate | at least 0 | 0.132 | ns | tt | 0.132 | 0.132 | met |
| Supply rejection at trim codes +31 and -31 | at least 30 | 41.767 | dB | ss_cold | 41.767 | 46.701 | met on the schematic |
| DAC stack margin at full code over its compliance | at least 50 | 67.778 | mV | ff_hot | 67.778 | 129.51 | met on the schematic |
| IF common-mode error 20 ns after LO start, share of the excursion | at most 3 | 0.54877 | % | ss_cold | 0.052106 | 0.54877 | met on the schematic |
| Clock cycles to done with +38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Clock cycles to done with -38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Residual IF offset after trim with +38 mV planted | at most 10 | 0.88292 | mV | ss_cold | 0.45294 | 0.88292 | met on the schematic |
| Residual IF offset after trim with -38 mV planted | at most 10 | 0.98433 | mV | ss_cold | 0.52736 | 0.98433 | met on the schematic |
| IF offset before trim with +38 mV planted (printed) | no limit | 41.591 | mV | tt | 37.929 | 45.379 | measured on the schematic (stretch) |
| IF offset before trim with -38 mV planted (printed) | no limit | -41.497 | mV | tt | -45.141 | -37.862 | measured on the schematic (stretch) |
