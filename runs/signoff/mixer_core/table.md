| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain with the extracted core, neighbours as schematics, code zero | at least 6 | 13.752 | dB | ff_hot | 13.752 | 16.287 | met |
