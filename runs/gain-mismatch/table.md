| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point slope from 1.35 to 2.4 V at the fast process and passives, -40 C, VDD = 3.0 V | at least 10, at most 20 | 18.546 | MHz/V | fast temp=-40 vdd=3.0 | 18.546 | 18.546 | met on the schematic |
| two-point slope from 1.35 to 2.4 V at the slow process and passives, 105 C, VDD = 3.6 V | at least 10, at most 20 | 10.469 | MHz/V | slow temp=105 vdd=3.6 | 10.469 | 10.469 | met on the schematic |
| two-point slope in 30 fixed-seed mismatch samples at the fast process and passives, -40 C, VDD = 3.0 V | at least 10, at most 20 |  | MHz/V |  |  |  | not measured |
| two-point slope in 30 fixed-seed mismatch samples at the slow process and passives, 105 C, VDD = 3.6 V | at least 10, at most 20 | 10.248 | MHz/V | slow temp=105 vdd=3.6 sample 28 | 10.248 | 10.652 | met on the schematic |
