* chevco vref: current into VREF and Ic from Vctl = 0 V to VDD
.include spice/control.spice

* PINS as in the whole-VCO fixture
vvdd VDD 0 {vdd}
vctl_src vctl_s 0 0
rctl vctl_s VCTL 1k
vref_src vref_s 0 1.2
rref vref_s VREF 100
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
vpd PD 0 0

* The switches hold ICH and IDIS where they sit on a charging ramp, so vtc takes Ic.
xcontrol VCTL VREF IBIAS PD X X ICH IDIS VDD 0 control
xdelay 0 TC ICH IDIS PD VDD 0 delay
vtc TC 0 {vdd/2}

* Both judged points, 2.4 V and VDD, fall on the 25 mV grid at every corner's supply.
.control
save v(VCTL) v(X) v(VDD) i(vref_src) i(vtc) i(vvdd)
let top = @vvdd[dc]
dc vctl_src 0 $&top 25m
let idd = -i(vvdd)
wrdata vref.txt v(X) v(VDD) i(vref_src) i(vtc) idd
.endc
.end
