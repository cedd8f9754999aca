* chevco sleep: VDD current with PD held high
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=1
.include benches/fixture.sp

* Taken from a transient, because a failed operating point would fall back to one silently.
.control
save v(OUT) i(vvdd)
tran 1n 2u
let idd = -i(vvdd)
wrdata sleep.txt idd
.endc
.end
