* chevco top: control current, VCO core and the level shifter into the VDDL domain

* The test counter is a digital block (rtl/counter.sv) beside this level, so LCLK is brought
* out as a pin. The cosim bench joins the two through d_cosim.
.subckt chevco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS
xcontrol VCTL VREF IBIAS PD X X SUM PDB VDD VSS control
xsources SUM ICH IDIS PD PDB VDD VSS sources
xcore ICH IDIS PD OUT VDD VSS vco_core
xoutputs OUT TEST LCLK VDDL VSS outputs
.ends

* OUTPUTS
.subckt outputs OUT TEST LCLK VDDL VSS
xlshift OUT TEST LCLK VDDL VSS lshift

* WIRE LOADS
xcw_out OUT VSS cparasitic c=5f   ; 50 um, buffer to the pin and the level shifter
xcw_lclk LCLK VSS cparasitic c=3f ; 30 um, level shifter to the counter
.ends
