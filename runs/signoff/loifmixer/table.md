| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at typical, extracted core | at least 10 | 14.978 | dB | tt sample 2 | 14.978 | 15.274 | met on the schematic |
| Conversion gain at every corner, extracted core | at least 6 | 13.721 | dB | ff_hot sample 2 | 13.721 | 16.56 | met on the schematic |
| Differential IF at 30 MHz below the VDD tone | at least 30 | 51.095 | dB | ss_cold sample 2 | 51.095 | 67.445 | met on the schematic |
| Supply power after calibration | at most 9 | 5.5386 | mW | tt sample 1 | 5.3088 | 5.5386 | met on the schematic |
| Clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Magnitude of the IF offset after trim | at most 10 | 2.5578 | mV | tt sample 2 | 0.3762 | 2.5578 | met on the schematic |
| IF offset before trim (printed) | no limit | 0.55607 | mV | tt sample 1 | 0.52373 | 2.1614 | measured on the schematic (stretch) |
| Smaller of the two IF offset spans of the DAC | at least 40 | 56.081 | mV | ff_hot | 56.081 | 64.372 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 53.893 | deg | ss_cold | 53.893 | 62.648 | met on the schematic |
| IIP3 from block coefficients | at least -8 | -6.2998 | dBm | ss_cold | -6.2998 | -3.5495 | met on the schematic |
| Model conversion gain against the extracted core | at most 1 | 0.46206 | dB | ss_cold | 0.25238 | 0.46206 | met on the schematic |
| Residual within 10 mV over 1000 model draws | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic (stretch) |
| Double-sideband noise figure, estimate from frozen LO states | at most 12 | 6.2443 | dB | tt | 6.2443 | 6.2443 | met on the schematic (stretch) |
| Self-checking bench failures | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst slack at the slow corner with 5% derate | at least 0 | 0.379 | ns | tt | 0.379 | 0.379 | met |
| Worst slack at the fast corner with 5% derate | at least 0 | 0.132 | ns | tt | 0.132 | 0.132 | met |
| Supply rejection at trim codes +31 and -31 | at least 30 | 39.48 | dB | ss_cold sample 2 | 39.48 | 46.009 | met on the schematic |
| DAC stack margin at full code over its compliance | at least 50 | 81.183 | mV | ff_hot sample 1 | 81.183 | 145.31 | met on the schematic |
| IF common-mode error 20 ns after LO start, share of the excursion | at most 3 | 1.6354 | % | ss_cold | 0.58417 | 1.6354 | met on the schematic |
| Loop output distance from triode with the LO running | at least 30 | 55.165 | mV | ff_hot | 55.165 | 249.62 | met on the schematic |
| Clock cycles to done with +38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Clock cycles to done with -38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Residual IF offset after trim with +38 mV planted | at most 10 | 1.2816 | mV | ff_hot | 0.57771 | 1.2816 | met on the schematic |
| Residual IF offset after trim with -38 mV planted | at most 10 | 1.1987 | mV | ff_hot | 0.56107 | 1.1987 | met on the schematic |
| IF offset before trim with +38 mV planted (printed) | no limit | 40.111 | mV | tt | 37.184 | 41.486 | measured on the schematic (stretch) |
| IF offset before trim with -38 mV planted (printed) | no limit | -41.471 | mV | tt | -45.082 | -37.864 | measured on the schematic (stretch) |
