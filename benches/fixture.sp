* Pin drive of the whole-VCO testbenches. A deck sets vctl and trel before including it.

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}
vhalf HALF 0 {vdd/2}

* CONTROL AND REFERENCE
* VCTL carries 20 pF, the order of a loop-filter output node. With 2 pF some runs stopped
* with "timestep too small" at the Schmitt trigger's switching instant.
vctl_src vctl_s 0 {vctl}
rctl vctl_s VCTL 1k
cctl VCTL 0 20p
vref_src vref_s 0 1.2
rref vref_s VREF 100
cref VREF 0 2p

* BIAS REFERENCE from the bench supply
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg

* LOGIC PINS, 1 ns edges
vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
rpd pd_s PD 1k
vtest test_s 0 {vddl}
rtest test_s TEST 1k

* DEVICE UNDER TEST AND LOADS
xdut VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL 0 chevco
cout OUT 0 100f
clclk LCLK 0 5f
