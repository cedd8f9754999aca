* chevco schmitt: switching thresholds of the Schmitt trigger on a slow triangle

vvdd VDD 0 {vdd}

* INPUT
* A 20 us triangle through 10 kOhm, slow against the 0.1 us edges of the VCO at its top
* frequency, so the thresholds are read at rest.
vin in_source 0 pwl(0 0 1u 0 21u {vdd} 41u 0)
rin in_source IN 10k

* Ct sits on IN as it does on tc. Without it the 10 kOhm source lets the output's kick
* through the gate capacitance pull IN by 10 to 25 mV at each switching instant, and the
* thresholds read that much closer together.
.include build/xschem/tcap.spice
xct IN 0 tcap

* DEVICE UNDER TEST
xdut IN S VDD 0 schmitt

* LOAD
* The chain, whose first inverter is the trigger's load in the VCO. It is included because the
* trigger's configuration lists the trigger alone.
.include build/xschem/chain.spice
vpd PD 0 0
xload S PD FB OUT VDD 0 chain

.control
save v(IN) v(S) v(VDD)
tran 5n 42u

* THRESHOLDS
* The trigger inverts, so S falls at the upper threshold and rises at the lower one.
let half = v(VDD)[0]/2
meas tran vth_high_v find v(IN) when v(S)=$&half fall=1
meas tran vth_low_v find v(IN) when v(S)=$&half rise=1
let hysteresis_ratio = (vth_high_v - vth_low_v)/v(VDD)[0]
echo "hysteresis_ratio = $&hysteresis_ratio"
.endc
.end
