* chevco control current: bias and V-to-I into the summing node, and the mirror that copies it

* X is the forced node and SENSE the OTA input. chevco ties them together, and the loop
* bench breaks the loop between them. The bias sinks I0 from X, on the pass device's side of
* the break, so the pass device carries Iv + I0 and still has gain at Vctl = Vref.
.subckt control VCTL VREF IBIAS PD X SENSE SUM PDB VDD VSS
xbias IBIAS PD PDB SUM X VDD VSS bias
xvtoi VCTL VREF X SENSE IBIAS SUM PD PDB VDD VSS vtoi

* WIRE LOADS
* Estimates at 0.1 fF per um of minimum-width Metal2 over field oxide, fringe included, with the
* kit's cparasitic, so they follow its capacitance corner.
xcw_pdb PDB VSS cparasitic c=6f      ; 60 um, bias to the V-to-I and the mirror
xcw_ibias IBIAS VSS cparasitic c=3f  ; 30 um, bias to the OTA tail
xcw_x X VSS cparasitic c=7f          ; 70 um, pass device to R, the OTA input and the I0 sink
.ends

* The charge and discharge sources. SUM's wire is loaded here, at the summing diode, so a
* bench that feeds SUM from its own current source still sees it.
.subckt sources SUM ICH IDIS PD PDB VDD VSS
xmirror SUM ICH IDIS PD PDB VDD VSS mirror

* WIRE LOADS
xcw_sum SUM VSS cparasitic c=6f      ; 60 um, I0 and the Iv copy to the summing diode
xcw_ich ICH VSS cparasitic c=2f      ; 20 um, charge source to its switches
xcw_idis IDIS VSS cparasitic c=2f    ; 20 um, discharge source to its switches
.ends
