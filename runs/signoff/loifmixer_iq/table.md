| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of channel I at typical | at least 10 | 14.946 | dB | tt sample 2 | 14.946 | 15.253 | met on the schematic |
| Conversion gain of channel I at every corner | at least 6 | 13.663 | dB | ff_hot sample 2 | 13.663 | 16.541 | met on the schematic |
| Conversion gain of channel Q at typical | at least 10 | 14.933 | dB | tt sample 2 | 14.933 | 15.239 | met on the schematic |
| Conversion gain of channel Q at every corner | at least 6 | 13.644 | dB | ff_hot sample 2 | 13.644 | 16.509 | met on the schematic |
| Channel I IF at 30 MHz below the VDD tone | at least 30 | 46.555 | dB | ss_cold sample 1 | 46.555 | 59.665 | met on the schematic |
| Channel Q IF at 30 MHz below the VDD tone | at least 30 | 52.223 | dB | ss_cold sample 2 | 52.223 | 60.406 | met on the schematic |
| Smallest LO fundamental of the four quad ports, buffer start-up | at least 380 | 417.23 | mV | ff_hot sample 2 | 417.23 | 456.04 | met on the schematic |
| Image rejection from gain and phase imbalance (printed) | no limit | 47.653 | dB | tt sample 1 | 43.755 | 49.795 | measured on the schematic (stretch) |
| I/Q phase error at the IF (printed) | no limit | 0.46577 | deg | tt sample 1 | 0.3494 | 0.71366 | measured on the schematic (stretch) |
| I/Q gain imbalance (printed) | no limit | 0.013947 | dB | tt sample 1 | 0.013139 | 0.031695 | measured on the schematic (stretch) |
| Supply power of the pair with its LO buffer (printed) | no limit | 14.743 | mW | tt sample 1 | 14.338 | 14.743 | measured on the schematic (stretch) |
| Channel I clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Channel I IF offset after trim | at most 10 | 2.5379 | mV | tt sample 2 | 0.070121 | 2.5379 | met on the schematic |
| Channel Q clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Channel Q IF offset after trim | at most 10 | 1.0731 | mV | ss_cold sample 2 | 0.89668 | 1.0731 | met on the schematic |
| Smallest LO fundamental of the four quad ports | at least 400 | 422.02 | mV | ff_hot sample 2 | 422.02 | 462.33 | met on the schematic |
| Largest LO fundamental of the four quad ports | at most 500 | 465 | mV | ss_cold sample 1 | 422.98 | 465 | met on the schematic |
| Quadrature error of the four quad port phases | at most 2 | 0.49132 | deg | tt sample 2 | 0.239 | 0.49132 | met on the schematic |
| VDD tone at 30 MHz over its tone on the quad drive amplitude (printed) | no limit | 21.838 | dB | tt sample 1 | 19.312 | 23.822 | measured on the schematic (stretch) |
| LO start to every quad drive within 2 % (printed) | no limit | 2.4949 | ns | tt sample 1 | 0.68716 | 8.2516 | measured on the schematic (stretch) |
| LO path supply power from VDD (printed) | no limit | 3.9875 | mW | tt sample 1 | 3.2925 | 4.4933 | measured on the schematic (stretch) |
| Image rejection from the I/Q gain and phase at the IF | at least 30 | 43.755 | dB | ss_cold sample 1 | 43.755 | 49.795 | met on the schematic |
| Distance of Q's lead over I at the IF from 90 degrees | at most 3 | 0.71366 | deg | ss_cold sample 1 | 0.3494 | 0.71366 | met on the schematic |
| Larger deviation of either channel's quad current from the single channel's | at most 5 | 1.4503 | % | ss_cold sample 2 | 0.30121 | 1.4503 | met on the schematic |
| Supply power of the pair with its LO path at typical | at most 32 | 14.743 | mW | tt sample 1 | 14.338 | 14.743 | met on the schematic |
| Nearer distance of either loop's output from triode | at least 30 | 57.168 | mV | ff_hot sample 2 | 57.168 | 233 | met on the schematic |
| Quad gate bias of channel I (printed) | no limit | 0.25593 | V | tt sample 1 | 0.19498 | 0.32354 | measured on the schematic (stretch) |
| Quad gate bias of channel Q (printed) | no limit | 0.25543 | V | tt sample 1 | 0.194 | 0.32186 | measured on the schematic (stretch) |
| Quad current of channel I (printed) | no limit | 1.0946 | mA | tt sample 1 | 1.091 | 1.1227 | measured on the schematic (stretch) |
| Quad current of channel Q (printed) | no limit | 1.0905 | mA | tt sample 1 | 1.0866 | 1.1206 | measured on the schematic (stretch) |
| Quad current of the single channel on the same seed (printed) | no limit | 1.0886 | mA | tt sample 1 | 1.0754 | 1.1193 | measured on the schematic (stretch) |
