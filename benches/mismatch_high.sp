* chevco mismatch_high: whole VCO at Vctl = 2.4 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=2.4 trel=0.2u
.include benches/fixture.sp

* At 2.4 V the VCO runs above 13 MHz, so 1.5 us leaves more than a dozen periods after the
* first edge, and the duty is taken from the last three.
.control
save v(OUT) v(VDD)
tran 0.2n 1.5u 0 0.5n
wrdata mm.txt v(OUT) v(VDD)
.endc
.end
