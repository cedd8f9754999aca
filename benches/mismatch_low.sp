* chevco mismatch_low: whole VCO at Vctl = 1.2 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.2u
.include benches/fixture.sp

.control
save v(OUT) v(VDD)
tran 0.2n 16u 0 1n
wrdata mm.txt v(OUT) v(VDD)
.endc
.end
