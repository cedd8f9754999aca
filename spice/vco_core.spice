* chevco VCO core: delay stage, timing capacitor, Schmitt trigger and chain, fed by the sources

.subckt vco_core ICH IDIS PD OUT VDD VSS
xdelay FB TC ICH IDIS PD VDD VSS delay
xtcap TC VSS tcap
xschmitt TC S VDD VSS schmitt
xchain S PD FB OUT VDD VSS chain

* WIRE LOADS
* Wires between blocks abutted in signal order, estimated as in the control level. The wires
* inside the drawn cells (mirror, delay, tcap, schmitt) come with their extracted netlists.
xcw_fb FB VSS cparasitic c=4f        ; 40 um, chain back to the delay switches
xcw_tc TC VSS cparasitic c=2f        ; 20 um, delay, Ct and Schmitt abut
xcw_s S VSS cparasitic c=1f          ; 10 um
.ends
