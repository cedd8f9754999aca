| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT toggles rail to rail at Vctl = 1.8 V (peak-to-peak over three or more edges, share of VDD) | at least 90 | 101.98 | % | tt | 101.98 | 101.98 | met on the schematic |
| OUT toggles rail to rail at Vctl = 1.8 V at every corner | at least 90 | 101.71 | % | fast | 101.71 | 102.17 | met on the schematic |
| frequency at Vctl = 1.2 V | at most 0.8 | 0.52048 | MHz | fast vdd=3.0 | 0.31581 | 0.52048 | met on the schematic |
| frequency at Vctl = 2.4 V | at least 12 | 13.707 | MHz | slow vdd=3.6 | 13.707 | 23.242 | met on the schematic |
| largest deviation from the least-squares line over nine points 1.2 to 2.4 V, share of the line's span | at most 4 | 2.7502 | % | fast vdd=3.0 | 1.722 | 2.7502 | met on the schematic |
| slope of the least-squares line | at least 10, at most 20 | 11.12 | MHz/V | slow vdd=3.6 | 11.12 | 18.821 | met on the schematic |
| OUT duty cycle at Vctl = 1.2 V | at least 40, at most 60 | 51.79 | % | fast vdd=3.6 | 51.195 | 51.79 | met on the schematic |
| OUT duty cycle at Vctl = 2.4 V | at least 40, at most 60 | 50.796 | % | fast vdd=3.6 | 50.553 | 50.796 | met on the schematic |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at most 0.8 | 0.51976 | MHz | fast sample 25 | 0.33921 | 0.51976 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 53.8 | % | fast sample 24 | 46.368 | 53.8 | met on the schematic |
| duty cycle at Vctl = 2.4 V in 30 fixed-seed mismatch runs at each corner | at least 40, at most 60 | 51.326 | % | fast sample 24 | 49.502 | 51.326 | met on the schematic |
| first full-swing OUT edge after power-down release at Vctl = 1.8 V | at most 1 | 0.57035 | us | slow | 0.38965 | 0.57035 | met on the schematic |
| frequency error 5 us after power-down release against the final frequency, Vctl = 1.8 V | at most 2 | 0.013648 | % | slow | 0.002454 | 0.013648 | met on the schematic |
| average VDD current at 10 MHz, 3.3 V, 27 C | at most 140 | 116.2 | uA | tt | 116.2 | 116.2 | met on the schematic |
| V-to-I loop (OTA and PMOS pass device), worst over the control range | at least 55 | 71.173 | deg | fast | 71.173 | 76.983 | met on the schematic |
| largest model frequency error against the transistors at 1.35, 1.8 and 2.4 V | at most 3 | 0.90091 | % | slow | 0.57238 | 0.90091 | met on the schematic |
| counter against the measured VCO frequency, transistor VCO with the counter in d_cosim, 16-cycle window at Vctl = 1.8 V | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| self-checking counter bench around the VCO model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the counter in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack of the routed counter at the slow corner, 5% derate | at least 0 | 0.3729 | ns | tt | 0.3729 | 0.3729 | met |
| worst setup or hold slack of the routed counter at the fast corner, 5% derate | at least 0 | 0.1289 | ns | tt | 0.1289 | 0.1289 | met |
| frequency change with supply at 5 MHz | at most 30 | 28.089 | %/V | tt | 27.037 | 28.089 | met on the schematic (stretch) |
| VDD current in power-down at 105 C | at most 100 | 2.9144 | nA | fast temp=105 | 1.0786 | 2.9144 | met on the schematic (stretch) |
| frequency at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at most 0.8 | 0.62516 | MHz | fast vdd=3.0 sample 25 | 0.44941 | 0.62516 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 30 fixed-seed mismatch runs at the fast corner with VDD = 3.0 V | at least 40, at most 60 | 53.479 | % | fast vdd=3.0 sample 24 | 47.939 | 53.479 | met on the schematic |
| slope of the fitted Verilog-A model between 1.35 and 2.4 V | at least 10, at most 20 | 12.537 | MHz/V | slow | 12.537 | 16.054 | met on the schematic |
