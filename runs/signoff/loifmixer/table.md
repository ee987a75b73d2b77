| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at typical, extracted core | at least 10 | 15.068 | dB | tt sample 1 | 15.068 | 15.145 | met on the schematic |
| Conversion gain at every corner, extracted core | at least 6 | 13.789 | dB | ff_hot sample 1 | 13.789 | 16.424 | met on the schematic |
| Differential IF at 30 MHz below the VDD tone | at least 30 | 63.816 | dB | ss_cold sample 1 | 63.816 | 72.761 | met on the schematic |
| Supply power after calibration | at most 9 | 5.5344 | mW | tt sample 2 | 5.4303 | 5.5344 | met on the schematic |
| Clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Magnitude of the IF offset after trim | at most 10 | 2.7735 | mV | tt sample 1 | 0.89883 | 2.7735 | met on the schematic |
| IF offset before trim (printed) | no limit | -1.7997 | mV | tt sample 1 | -1.7997 | 0.46149 | measured on the schematic (stretch) |
| Smaller of the two IF offset spans of the DAC | at least 40 | 56.05 | mV | ff_hot | 56.05 | 64.371 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 69.393 | deg | ss_cold | 69.393 | 76.674 | met on the schematic |
| IIP3 from block coefficients | at least -8 | -6.4038 | dBm | ss_cold | -6.4038 | -3.4145 | met on the schematic |
| Model conversion gain against the extracted core | at most 1 | 0.46746 | dB | ss_cold | 0.25743 | 0.46746 | met on the schematic |
| Residual within 10 mV over 1000 model draws | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic (stretch) |
| Double-sideband noise figure, estimate from frozen LO states | at most 12 | 6.2424 | dB | tt | 6.2424 | 6.2424 | met on the schematic (stretch) |
| Self-checking bench failures | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst slack at the slow corner with 5% derate | at least 0 | 0.379 | ns | tt | 0.379 | 0.379 | met |
| Worst slack at the fast corner with 5% derate | at least 0 | 0.132 | ns | tt | 0.132 | 0.132 | met |
| Supply rejection at trim codes +31 and -31 | at least 30 | 43.217 | dB | ss_cold sample 1 | 43.217 | 48.12 | met on the schematic |
| DAC stack margin at full code over its compliance | at least 50 | 79.05 | mV | ff_hot sample 1 | 79.05 | 162.23 | met on the schematic |
| IF common-mode error 100 ns after LO start, share of the excursion | at most 3 | 0.016559 | % | ss_cold | 0.001105 | 0.016559 | met on the schematic |
| Clock cycles to done with +38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Clock cycles to done with -38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Residual IF offset after trim with +38 mV planted | at most 10 | 1.2749 | mV | ff_hot | 0.5803 | 1.2749 | met on the schematic |
| Residual IF offset after trim with -38 mV planted | at most 10 | 1.203 | mV | ff_hot | 0.56594 | 1.203 | met on the schematic |
| IF offset before trim with +38 mV planted (printed) | no limit | 41.622 | mV | tt | 37.934 | 46.286 | measured on the schematic (stretch) |
| IF offset before trim with -38 mV planted (printed) | no limit | -41.513 | mV | tt | -45.325 | -37.867 | measured on the schematic (stretch) |
