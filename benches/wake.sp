* chevco wake: PD released at 50 ns with Vctl = 1.8 V, 7 us after release
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.05u
.include benches/fixture.sp

* The periods from 5 us after release are checked against the last five, which end 2 us later.
.control
save v(OUT) v(VDD) v(PD)
tran 0.5n 7.05u 0 0.5n
wrdata wake.txt v(OUT) v(VDD) v(PD)
.endc
.end
