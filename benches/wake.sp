* chevco wake: PD released at 1 us with Vctl = 1.8 V, 12 us after release
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=1u
.include benches/fixture.sp

.control
save v(OUT) v(VDD) v(PD)
tran 0.2n 13u 0 0.5n
wrdata wake.txt v(OUT) v(VDD) v(PD)
.endc
.end
