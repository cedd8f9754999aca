* chevco pd_entry: OUT when PD rises in the middle of a high pulse, Vctl = 1.8 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.2u
.include benches/fixture.sp

* The first run finds the last rising OUT edge before 1.9 us. The second, identical up to
* there, raises PD 15 ns after that edge, inside the high pulse.
.control
save v(OUT) v(PD) v(HALF)
tran 0.1n 1.9u 0 0.1n
meas tran edge when v(OUT)=v(HALF) rise=last
meas tran high_end when v(OUT)=v(HALF) fall=last
let top = @vvdd[dc]
let pd_at = edge + 15n
let pd_top = pd_at + 1n
alter @vpd[pwl] = [ 0 $&top 0.2u $&top 0.201u 0 $&pd_at 0 $&pd_top $&top ]

tran 0.1n 2.4u 0 0.1n
meas tran pd_rise when v(PD)=v(HALF) rise=last
meas tran cut_rise when v(OUT)=v(HALF) rise=last
meas tran out_low when v(OUT)=v(HALF) fall=last
meas tran full_rise when v(OUT)=v(HALF) rise=1 from=0.5u
meas tran full_fall when v(OUT)=v(HALF) fall=1 from=0.5u
let settle = pd_rise + 20n
meas tran after_max max v(OUT) from=$&settle to=2.4u
let pd_to_low_ns = (out_low - pd_rise)*1e9
let cut_high_ns = (out_low - cut_rise)*1e9
let full_high_ns = (full_fall - full_rise)*1e9
let out_after_pd_v = after_max
print pd_to_low_ns cut_high_ns full_high_ns out_after_pd_v
.endc
.end
