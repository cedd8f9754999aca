* chevco loop: V-to-I loop gain, broken at the OTA input that senses the forced node
.include spice/control.spice
.param vctl=1.8

* The control level (bias and V-to-I, as chevco uses it) brings the forced node X and the OTA
* input SENSE out apart, and the loop is broken between them. The loop gain is measured
* by double injection (a series voltage, then a shunt current at the same point), because the
* input capacitance of SENSE is not small against the forced node's own at high frequency and
* voltage injection alone overstates the gain there.

* SUPPLY AND PINS
vvdd VDD 0 {vdd}
vctl_src vctl_s 0 {vctl}
rctl vctl_s VCTL 1k
cctl VCTL 0 20p
vref_src vref_s 0 1.2
rref vref_s VREF 100
cref VREF 0 2p
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
vpd PD 0 0

xcontrol VCTL VREF IBIAS PD X SENSE SUM PDB VDD 0 control
xsources SUM ICH IDIS PD PDB VDD 0 sources
vinject X SENSE dc 0 ac 0
iinject 0 SENSE dc 0 ac 0

* BENCH CONDITION
* The source drains are held near where the delay stage's switches keep them, in place of the
* core, because the loop does not pass through them.
vich ICH 0 {vdd/2}
vidis IDIS 0 {vdd/2}

* Below 1.35 V the pass device carries little current, so its gm and the loop gain change
* fastest there, and those points are kept with the usual three.
.control
foreach point 1.200 1.210 1.225 1.250 1.350 1.800 2.400
  alter vctl_src dc = $point

  * voltage injection
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(X)/v(SENSE)
  set voltage_plot = $curplot

  * current injection
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 1g
  let current_ratio = -i(vinject)/(1 + i(vinject))
  let tv = {$voltage_plot}.voltage_ratio
  let ratio = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  wrdata loop_{$point}.txt ratio
end
.endc
.end
