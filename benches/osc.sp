* chevco osc: whole VCO at Vctl = 1.8 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.2u
.include benches/fixture.sp

.control
save v(OUT) v(VDD)
tran 0.2n 3u 0 0.5n
wrdata osc.txt v(OUT) v(VDD)
.endc
.end
