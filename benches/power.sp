* chevco power: average VDD current at 10 MHz
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.2u
.include benches/fixture.sp

* FIND THE 10 MHZ CONTROL VOLTAGE
* Two short runs give the local slope, and the line through them is solved for 10 MHz.
.control
save v(OUT) v(HALF) v(VDD) i(vvdd)
tran 0.2n 2u 0 0.5n
meas tran edge_a when v(OUT)=v(HALF) rise=4
meas tran edge_b when v(OUT)=v(HALF) rise=10
let f1 = 6/(edge_b - edge_a)
set f1 = "$&f1"
alter vctl_src dc = 2.1
tran 0.2n 2u 0 0.5n
meas tran edge_a when v(OUT)=v(HALF) rise=4
meas tran edge_b when v(OUT)=v(HALF) rise=10
let f2 = 6/(edge_b - edge_a)
set f2 = "$&f2"
let target = 1.8 + 0.3*(10e6 - $f1)/($f2 - $f1)
set target = "$&target"
echo "# 10 MHz at Vctl = $target V"
alter vctl_src dc = $target

* MEASURE
tran 0.2n 3u 0 0.5n
let idd = -i(vvdd)
wrdata power.txt v(OUT) v(VDD) idd
.endc
.end
