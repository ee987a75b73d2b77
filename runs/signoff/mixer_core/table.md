| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain with the extracted core, neighbours as schematics, code zero | at least 6 | 13.767 | dB | ff_hot | 13.767 | 16.292 | met |
