| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT toggles rail to rail at Vctl = 1.8 V (peak-to-peak over three or more edges, share of VDD) | at least 90 | 101.98 | % | tt | 101.98 | 101.98 | met on the schematic |
| OUT toggles rail to rail at Vctl = 1.8 V at every corner | at least 90 | 101.71 | % | fast | 101.71 | 102.17 | met on the schematic |
| frequency at Vctl = 1.2 V | at most 0.8 | 0.48089 | MHz | fast vdd=3.0 | 0.31124 | 0.48089 | met on the schematic |
| frequency at Vctl = 2.4 V | at least 12 | 13.275 | MHz | slow vdd=3.6 | 13.275 | 22.552 | met on the schematic |
| largest deviation from the least-squares line over nine points 1.2 to 2.4 V, share of the line's span | at most 4 | 2.7572 | % | fast vdd=3.0 | 1.6654 | 2.7572 | met on the schematic |
| slope of the least-squares line | at least 10, at most 20 | 10.769 | MHz/V | slow vdd=3.6 | 10.769 | 18.281 | met on the schematic |
| OUT duty cycle at Vctl = 1.2 V | at least 40, at most 60 | 51.795 | % | fast vdd=3.6 | 51.013 | 51.795 | met on the schematic |
| OUT duty cycle at Vctl = 2.4 V | at least 40, at most 60 | 50.809 | % | fast vdd=3.6 | 50.561 | 50.809 | met on the schematic |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at most 0.8 | 0.46193 | MHz | fast sample 15 | 0.31309 | 0.46193 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 53.305 | % | fast sample 18 | 48.844 | 53.305 | met on the schematic |
| duty cycle at Vctl = 2.4 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 51.175 | % | fast sample 8 | 49.986 | 51.175 | met on the schematic |
| first full-swing OUT edge after power-down release at Vctl = 1.8 V | at most 1 | 0.59027 | us | slow | 0.40534 | 0.59027 | met on the schematic |
| frequency error 5 us after power-down release against the final frequency, Vctl = 1.8 V | at most 2 | 0.0072104 | % | slow | 0.0013441 | 0.0072104 | met on the schematic |
| average VDD current at 10 MHz, 3.3 V, 27 C | at most 140 | 119.31 | uA | tt | 119.31 | 119.31 | met on the schematic |
| V-to-I loop (OTA and PMOS pass device), worst over the control range | at least 55 | 66.494 | deg | fast | 66.494 | 70.105 | met on the schematic |
| largest model frequency error against the transistors at 1.35, 1.8 and 2.4 V, one parameter set a process corner | at most 3 | 0.96347 | % | slow vdd=3.0 | 0.66749 | 0.96347 | met on the schematic |
| counter against the measured VCO frequency, transistor VCO with the counter in d_cosim, 16-cycle window at Vctl = 1.8 V | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| self-checking counter bench around the VCO model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the counter in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack of the routed counter at the slow corner, 5% derate | at least 0 | 0.3729 | ns | tt | 0.3729 | 0.3729 | met |
| worst setup or hold slack of the routed counter at the fast corner, 5% derate | at least 0 | 0.1289 | ns | tt | 0.1289 | 0.1289 | met |
| frequency change with supply at 5 MHz | at most 30 | 28.105 | %/V | tt | 27.034 | 28.105 | met on the schematic (stretch) |
| VDD current in power-down at 105 C | at most 100 | 3.0713 | nA | fast temp=105 | 1.1457 | 3.0713 | met on the schematic (stretch) |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at most 0.8 | 0.55702 | MHz | fast vdd=3.0 sample 15 | 0.40032 | 0.55702 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at least 40, at most 60 | 52.959 | % | fast vdd=3.0 sample 8 | 49.88 | 52.959 | met on the schematic |
| slope of the least-squares line at the fast process and passives, -40 C, VDD = 3.0 V | at least 10, at most 20 | 18.85 | MHz/V | fast temp=-40 vdd=3.0 | 18.85 | 18.85 | met on the schematic |
| frequency at Vctl = 2.4 V at the fast process and passives, -40 C, VDD = 3.0 V | at least 12 | 23.187 | MHz | fast temp=-40 vdd=3.0 | 23.187 | 23.187 | met on the schematic |
| largest deviation from the nine-point line at the fast process and passives, -40 C, VDD = 3.0 V | at most 4 | 2.1626 | % | fast temp=-40 vdd=3.0 | 2.1626 | 2.1626 | met on the schematic |
| slope of the least-squares line at the slow process and passives, 105 C, VDD = 3.6 V | at least 10, at most 20 | 10.636 | MHz/V | slow temp=105 vdd=3.6 | 10.636 | 10.636 | met on the schematic |
| frequency at Vctl = 2.4 V at the slow process and passives, 105 C, VDD = 3.6 V | at least 12 | 13.133 | MHz | slow temp=105 vdd=3.6 | 13.133 | 13.133 | met on the schematic |
| largest deviation from the nine-point line at the slow process and passives, 105 C, VDD = 3.6 V | at most 4 | 2.0461 | % | slow temp=105 vdd=3.6 | 2.0461 | 2.0461 | met on the schematic |
| count of a 5 MHz clock in a 16-cycle window of a 1 MHz tester clock against 80, Icarus | at most 1 | 0 | counts | tt | 0 | 0 | met |
| slope of the fitted Verilog-A model between 1.35 and 2.4 V | at least 10, at most 20 | 12.181 | MHz/V | slow | 12.181 | 15.609 | met on the schematic |
| largest difference of the committed corner file from this run's fit: gain, offset, floor, Ct dV and td at 3.0 and 3.6 V, first_ramp and rvtoi | at most 1 | 1.2109e-08 | % | tt | 1.0953e-08 | 1.2109e-08 | met on the schematic |
| current into VREF at Vctl = VDD against its value at Vctl = 2.4 V | at most 1.25 | 1.1883 |  | slow | 1.1686 | 1.1883 | met on the schematic |
| V-to-I loop with the clamp holding X, Vctl = 2.7 V and VDD | at least 55 | 68.097 | deg | fast | 68.097 | 71.252 | met on the schematic |
