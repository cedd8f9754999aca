* chevco vref: current into VREF and Ic from Vctl = 0 V to VDD, and the clamp's loop gain
.include spice/control.spice

* PINS as in the whole-VCO fixture
vvdd VDD 0 {vdd}
vctl_src vctl_s 0 0
rctl vctl_s VCTL 1k
vref_src vref_s 0 1.2
rref vref_s VREF 100
cref VREF 0 2p
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
vpd PD 0 0

* The switches hold ICH and IDIS where they sit on a charging ramp, so vtc takes Ic. The
* loop is broken between X and SENSE as in the loop bench, with no DC across the break.
xcontrol VCTL VREF IBIAS PD X SENSE SUM PDB VDD 0 control
xsources SUM ICH IDIS PD PDB VDD 0 sources
vinject X SENSE dc 0 ac 0
iinject 0 SENSE dc 0 ac 0
xdelay 0 TC ICH IDIS PD VDD 0 delay
vtc TC 0 {vdd/2}

.control
save v(VCTL) v(X) v(SENSE) v(VDD) i(vref_src) i(vtc) i(vvdd) i(vinject)

* SWEEP
* Both judged points, 2.4 V and VDD, fall on the 25 mV grid at every corner's supply.
let top = @vvdd[dc]
dc vctl_src 0 $&top 25m
let idd = -i(vvdd)
wrdata vref.txt v(X) v(VDD) i(vref_src) i(vtc) idd

* CLAMP LOOP GAIN
* Double injection at the OTA input, as in the loop bench, once the clamp holds X (2.7 V and
* VDD). VREF is held stiff here because its 100 Ohm closes a path X, VREF, VCL that adds
* positive gain only while the loop is open: X swings a thousandfold and VREF with it.
alter rref = 1m
foreach point 2.700 $&top
  alter vctl_src dc = $point
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(X)/v(SENSE)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 1g
  let current_ratio = -i(vinject)/(1 + i(vinject))
  let tv = {$voltage_plot}.voltage_ratio
  let ratio = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  wrdata clamp_{$point}.txt ratio
end
.endc
.end
