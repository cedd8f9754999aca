* chevco sleep: VDD current with PD held high
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=1
.include benches/fixture.sp

* Taken from a transient, because a failed operating point would fall back to one silently.
* Nothing moves with PD high, so 0.2 us in 10 ns steps is enough.
.control
save v(OUT) i(vvdd)
tran 10n 0.2u 0 10n
let idd = -i(vvdd)
wrdata sleep.txt idd
.endc
.end
