* chevco VCO core: V-to-I, mirrors, delay stage, timing capacitor, Schmitt trigger and chain

* Wire loads are estimates for a floorplan with the blocks abutted in signal order,
* at 0.1 fF per um of minimum-width Metal2 over field oxide including fringe.
* They use the kit's cparasitic, so they follow its capacitance corner.
.subckt vco_core VCTL VREF IBIAS PD OUT VDD VSS
* I0 from the bias block joins the Iv copy on the summing node
xbias IBIAS PD PDB SUM VDD VSS bias
xvtoi VCTL VREF X X IBIAS SUM PD PDB VDD VSS vtoi
xmirror SUM VP PD PDB VDD VSS mirror
xdelay FB TC SUM VP PD VDD VSS delay
xtcap TC VSS tcap
xschmitt TC S VDD VSS schmitt
xchain S PD FB OUT VDD VSS chain

* WIRE LOADS
xcw_pdb PDB VSS cparasitic c=8f      ; 80 um, runs past every block
xcw_ibias IBIAS VSS cparasitic c=3f  ; 30 um, bias to OTA tail
xcw_sum SUM VSS cparasitic c=6f      ; 60 um, summing diode to the discharge sources
xcw_vp VP VSS cparasitic c=5f        ; 50 um, PMOS diode to the charge sources
xcw_x X VSS cparasitic c=3f          ; 30 um, pass device to R and the OTA input
xcw_fb FB VSS cparasitic c=4f        ; 40 um, chain back to the delay switches
xcw_tc TC VSS cparasitic c=2f        ; 20 um, delay, Ct and Schmitt abut
xcw_s S VSS cparasitic c=1f          ; 10 um
.ends
