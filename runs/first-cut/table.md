| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT toggles rail to rail at Vctl = 1.8 V (peak-to-peak over three or more edges, share of VDD) | at least 90 | 101.97 | % | tt | 101.97 | 101.97 | met on the schematic |
| OUT toggles rail to rail at Vctl = 1.8 V at every corner | at least 90 | 101.69 | % | fast | 101.69 | 102.17 | met on the schematic |
| frequency at Vctl = 1.2 V | at most 0.8 | 0.53845 | MHz | fast vdd=3.0 | 0.31793 | 0.53845 | met on the schematic |
| frequency at Vctl = 2.4 V | at least 12 | 12.916 | MHz | slow vdd=3.6 | 12.916 | 23.911 | met on the schematic |
| largest deviation from the least-squares line over nine points 1.2 to 2.4 V, share of the line's span | at most 4 | 1.9298 | % | fast vdd=3.0 | 1.3823 | 1.9298 | met on the schematic |
| slope of the least-squares line | at least 10, at most 20 | 10.463 | MHz/V | slow vdd=3.6 | 10.463 | 19.407 | met on the schematic |
| OUT duty cycle at Vctl = 1.2 V | at least 40, at most 60 | 52.417 | % | slow vdd=3.6 | 51.517 | 52.417 | met on the schematic |
| OUT duty cycle at Vctl = 2.4 V | at least 40, at most 60 | 53.178 | % | fast vdd=3.0 | 51.57 | 53.178 | met on the schematic |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at most 0.8 | 0.52283 | MHz | fast sample 23 | 0.33313 | 0.52283 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 54.109 | % | slow sample 18 | 49.234 | 54.109 | met on the schematic |
| duty cycle at Vctl = 2.4 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 53.41 | % | fast sample 18 | 50.976 | 53.41 | met on the schematic |
| first full-swing OUT edge after power-down release at Vctl = 1.8 V | at most 1 | 0.42523 | us | slow | 0.28581 | 0.42523 | met on the schematic |
| frequency error 5 us after power-down release against the final frequency, Vctl = 1.8 V | at most 2 | 0.0088132 | % | slow | 5.0874e-07 | 0.0088132 | met on the schematic |
| average VDD current at 10 MHz, 3.3 V, 27 C | at most 140 | 126.32 | uA | tt | 126.32 | 126.32 | met on the schematic |
| V-to-I loop (OTA and PMOS pass device), worst over the control range | at least 55 | 70.711 | deg | fast | 70.711 | 74.787 | met on the schematic |
| largest model frequency error against the transistors at 1.35, 1.8 and 2.4 V | at most 3 |  | % |  |  |  | not measured |
| counter against the measured VCO frequency, transistor VCO with the counter in d_cosim, 16-cycle window at Vctl = 1.8 V | at most 1 |  | counts |  |  |  | not measured |
| self-checking counter bench around the VCO model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations of the counter in the kit's stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup or hold slack of the routed counter at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack of the routed counter at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| frequency change with supply at 5 MHz | at most 30 | 28.181 | %/V | tt | 26.046 | 28.181 | met on the schematic (stretch) |
| VDD current in power-down at 105 C | at most 100 | 2.5939 | nA | fast temp=105 | 0.73587 | 2.5939 | met on the schematic (stretch) |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at most 0.8 | 0.62711 | MHz | fast vdd=3.0 sample 23 | 0.47101 | 0.62711 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at least 40, at most 60 | 53.468 | % | fast vdd=3.0 sample 18 | 49.692 | 53.468 | met on the schematic |
