* chevco mismatch_high: whole VCO at Vctl = 2.4 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=2.4 trel=0.2u
.include benches/fixture.sp

.control
save v(OUT) v(VDD)
tran 0.2n 3u 0 0.5n
wrdata mm.txt v(OUT) v(VDD)
.endc
.end
