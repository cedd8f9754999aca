* chevco ramp: charge lost at the start of each ramp on tc, whole VCO at Vctl = 2.4 V
.include build/xschem/bias.spice
.include build/xschem/vtoi.spice
.include build/xschem/mirror.spice
.include build/xschem/delay.spice
.include build/xschem/tcap.spice
.include build/xschem/schmitt.spice
.include build/xschem/chain.spice
.include build/xschem/lshift.spice
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=2.4 trel=0.2u
.include benches/fixture.sp

* The cells are included because a configuration that draws one of them lists that one alone.
* Signoff replaces the included copy of each cell it knows. FB comes from the chain, so each
* switch sees the real edge of the ring.
* The last four ramps each way are measured, and at the slow corner they have settled 1.1 us into
* the run, so the run ends at 1.2 us. A step of 0.2 ns moved the lost share by up to 0.5 %.
.control
save v(xdut.xcore.tc) v(xdut.xcore.fb) v(VDD)
tran 0.1n 1.2u 0 0.1n
wrdata ramp.txt v(xdut.xcore.tc) v(xdut.xcore.fb) v(VDD)
.endc
.end
