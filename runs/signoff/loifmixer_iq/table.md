| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of channel I at typical | at least 10 |  | dB |  |  |  | not measured |
| Conversion gain of channel I at every corner | at least 6 |  | dB |  |  |  | not measured |
| Conversion gain of channel Q at typical | at least 10 |  | dB |  |  |  | not measured |
| Conversion gain of channel Q at every corner | at least 6 |  | dB |  |  |  | not measured |
| Channel I IF at 30 MHz below the VDD tone | at least 30 |  | dB |  |  |  | not measured |
| Channel Q IF at 30 MHz below the VDD tone | at least 30 |  | dB |  |  |  | not measured |
| Smallest LO fundamental of the four quad ports, buffer start-up | at least 380 |  | mV |  |  |  | not measured |
| Image rejection from gain and phase imbalance (printed) | no limit |  | dB |  |  |  | not measured (stretch) |
| I/Q phase error at the IF (printed) | no limit |  | deg |  |  |  | not measured (stretch) |
| I/Q gain imbalance (printed) | no limit |  | dB |  |  |  | not measured (stretch) |
| Supply power of the pair with its LO buffer (printed) | no limit |  | mW |  |  |  | not measured (stretch) |
| Channel I clock cycles from reset release to done | at most 8 |  | cycles |  |  |  | not measured |
| Channel I IF offset after trim | at most 10 |  | mV |  |  |  | not measured |
| Channel Q clock cycles from reset release to done | at most 8 |  | cycles |  |  |  | not measured |
| Channel Q IF offset after trim | at most 10 |  | mV |  |  |  | not measured |
| Smallest LO fundamental of the four quad ports | at least 400 | 422.02 | mV | ff_hot sample 2 | 422.02 | 462.33 | met on the schematic |
| Largest LO fundamental of the four quad ports | at most 500 | 465 | mV | ss_cold sample 1 | 422.98 | 465 | met on the schematic |
| Quadrature error of the four quad port phases | at most 2 | 0.49132 | deg | tt sample 2 | 0.239 | 0.49132 | met on the schematic |
| VDD tone at 30 MHz over its tone on the quad drive amplitude (printed) | no limit | 21.838 | dB | tt sample 1 | 19.312 | 23.822 | measured on the schematic (stretch) |
| LO start to every quad drive within 2 % (printed) | no limit | 2.4949 | ns | tt sample 1 | 0.68716 | 8.2516 | measured on the schematic (stretch) |
| LO path supply power from VDD (printed) | no limit | 3.9875 | mW | tt sample 1 | 3.2925 | 4.4933 | measured on the schematic (stretch) |
