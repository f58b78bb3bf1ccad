| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint INL of the 256-code sweep, LSB = 1.0 V / 256, load 100 kOhm \|\| 50 pF | at most 1 | 0.2461 | LSB | ss_1v7_m40 | 0.2461 | 0.2461 | met on the schematic |
| largest |DNL| of the 256-code sweep, every sample | at most 0.5 | 0.1318 | LSB | ss_1v7_m40 | 0.1318 | 0.1318 | met on the schematic |
