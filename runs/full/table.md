| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT toggles rail to rail at Vctl = 1.8 V (peak-to-peak over three or more edges, share of VDD) | at least 90 | 101.98 | % | tt | 101.98 | 101.98 | met on the schematic |
| OUT toggles rail to rail at Vctl = 1.8 V at every corner | at least 90 | 101.71 | % | fast | 101.71 | 102.18 | met on the schematic |
| frequency at Vctl = 1.2 V | at most 0.8 | 0.5107 | MHz | fast vdd=3.0 | 0.32374 | 0.5107 | met on the schematic |
| frequency at Vctl = 2.4 V | at least 12 | 13.706 | MHz | slow vdd=3.6 | 13.706 | 23.24 | met on the schematic |
| largest deviation from the least-squares line over nine points 1.2 to 2.4 V, share of the line's span | at most 4 | 2.7726 | % | fast vdd=3.0 | 1.6764 | 2.7726 | met on the schematic |
| slope of the least-squares line | at least 10, at most 20 | 11.116 | MHz/V | slow vdd=3.6 | 11.116 | 18.823 | met on the schematic |
| OUT duty cycle at Vctl = 1.2 V | at least 40, at most 60 | 51.786 | % | fast vdd=3.6 | 51.008 | 51.786 | met on the schematic |
| OUT duty cycle at Vctl = 2.4 V | at least 40, at most 60 | 50.797 | % | fast vdd=3.6 | 50.552 | 50.797 | met on the schematic |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at most 0.8 | 0.51013 | MHz | fast sample 9 | 0.32692 | 0.51013 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 53.387 | % | fast sample 22 | 47.078 | 53.387 | met on the schematic |
| duty cycle at Vctl = 2.4 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 51.197 | % | fast sample 30 | 49.633 | 51.197 | met on the schematic |
| first full-swing OUT edge after power-down release at Vctl = 1.8 V | at most 1 | 0.58617 | us | slow | 0.40148 | 0.58617 | met on the schematic |
| frequency error 5 us after power-down release against the final frequency, Vctl = 1.8 V | at most 2 | 0.013726 | % | slow | 0.0013787 | 0.013726 | met on the schematic |
| average VDD current at 10 MHz, 3.3 V, 27 C | at most 140 | 116.3 | uA | tt | 116.3 | 116.3 | met on the schematic |
| V-to-I loop (OTA and PMOS pass device), worst over the control range | at least 55 | 70.629 | deg | fast | 70.629 | 75.932 | met on the schematic |
| largest model frequency error against the transistors at 1.35, 1.8 and 2.4 V, one parameter set a process corner | at most 3 | 0.921 | % | slow vdd=3.0 | 0.60401 | 0.921 | met on the schematic |
| counter against the measured VCO frequency, transistor VCO with the counter in d_cosim, 16-cycle window at Vctl = 1.8 V | at most 1 | 1 | counts | slow | 0 | 1 | met on the schematic |
| self-checking counter bench around the VCO model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the counter in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack of the routed counter at the slow corner, 5% derate | at least 0 | 0.3729 | ns | tt | 0.3729 | 0.3729 | met |
| worst setup or hold slack of the routed counter at the fast corner, 5% derate | at least 0 | 0.1289 | ns | tt | 0.1289 | 0.1289 | met |
| frequency change with supply at 5 MHz | at most 30 | 28.145 | %/V | tt | 26.99 | 28.145 | met on the schematic (stretch) |
| VDD current in power-down at 105 C | at most 100 | 2.9137 | nA | fast temp=105 | 1.0785 | 2.9137 | met on the schematic (stretch) |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at most 0.8 | 0.61505 | MHz | fast vdd=3.0 sample 9 | 0.43089 | 0.61505 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at least 40, at most 60 | 53.029 | % | fast vdd=3.0 sample 22 | 48.628 | 53.029 | met on the schematic |
| slope of the least-squares line at the fast process and passives, -40 C, VDD = 3.0 V | at least 10, at most 20 | 19.433 | MHz/V | fast temp=-40 vdd=3.0 | 19.433 | 19.433 | met on the schematic |
| frequency at Vctl = 2.4 V at the fast process and passives, -40 C, VDD = 3.0 V | at least 12 | 23.911 | MHz | fast temp=-40 vdd=3.0 | 23.911 | 23.911 | met on the schematic |
| largest deviation from the nine-point line at the fast process and passives, -40 C, VDD = 3.0 V | at most 4 | 2.1854 | % | fast temp=-40 vdd=3.0 | 2.1854 | 2.1854 | met on the schematic |
| slope of the fitted Verilog-A model between 1.35 and 2.4 V | at least 10, at most 20 | 12.545 | MHz/V | slow | 12.545 | 16.068 | met on the schematic |
