| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT toggles rail to rail at Vctl = 1.8 V | at least 90 | 101.69 | % | ff_hot_high_wcs | 101.69 | 102.19 | met on the schematic |
| frequency at Vctl = 1.2 V | at most 0.8 | 0.52048 | MHz | ff_hot_low_bcs | 0.31581 | 0.52048 | met on the schematic |
| frequency at Vctl = 2.4 V | at least 12 | 13.707 | MHz | ss_cold_high_wcs | 13.707 | 23.242 | met on the schematic |
| largest deviation from the least-squares line over nine points 1.2 to 2.4 V, share of the span | at most 4 | 2.7503 | % | ff_hot_low_bcs | 1.7221 | 2.7503 | met on the schematic |
| slope of the least-squares line | at least 10, at most 20 | 11.12 | MHz/V | ss_cold_high_wcs | 11.12 | 18.821 | met on the schematic |
| OUT duty cycle at Vctl = 1.2 V | at least 40, at most 60 | 51.669 | % | ss_cold_high_wcs | 51.288 | 51.669 | met on the schematic |
| OUT duty cycle at Vctl = 2.4 V | at least 40, at most 60 | 50.828 | % | ff_hot_high_wcs | 50.507 | 50.828 | met on the schematic |
| first full-swing OUT edge after power-down release at Vctl = 1.8 V | at most 1 | 0.58673 | us | ss_cold_high_wcs | 0.38164 | 0.58673 | met on the schematic |
| frequency error 5 us after power-down release, Vctl = 1.8 V | at most 2 | 0.0056853 | % | tt_bcs | 4.4489e-07 | 0.0056853 | met on the schematic |
| V-to-I loop, worst over the control range | at least 55 | 70.827 | deg | ff_hot_low_bcs | 70.827 | 77.388 | met on the schematic |
| VDD current in power-down (the stretch row's limit, here at each crossing's own temperature) | at most 100 | 2.9144 | nA | ff_hot_high_wcs | 0.77295 | 2.9144 | met on the schematic (stretch) |
| worst share of the tc triangle lost at the start of a ramp, Vctl = 2.4 V | at most 10 | 3.1305 | % | ss_cold_low_bcs | 2.0435 | 3.1305 | met on the schematic |
| Schmitt hysteresis as a share of VDD | at least 0.48, at most 0.56 | 0.48924 |  | ff_hot_low_bcs | 0.48924 | 0.54004 | met |
| capacitance on TC of the drawn cell against the schematic's cap_cmim | at most 2 | 0.90974 | % | ss_cold_low_bcs | 0.74488 | 0.90974 | met |
| largest copy error of ICH and IDIS at 18 uA into SUM | at most 5 | 1.1652 | % | ff_hot_high_wcs | 0.60178 | 1.1652 | met |
