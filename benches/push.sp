* chevco push: 5 MHz point, supply stepped by 0.1 V inside 3.0 to 3.6 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.5 trel=0.2u
.include benches/fixture.sp

* FIND THE 5 MHZ CONTROL VOLTAGE
* The probe runs last 4 us, because at slow and 1.5 V the tenth rising edge comes near 2.8 us.
.control
save v(OUT) v(HALF) v(VDD)
tran 0.2n 4u 0 0.5n
meas tran edge_a when v(OUT)=v(HALF) rise=4
meas tran edge_b when v(OUT)=v(HALF) rise=10
let f1 = 6/(edge_b - edge_a)
set f1 = "$&f1"
alter vctl_src dc = 1.7
tran 0.2n 4u 0 0.5n
meas tran edge_a when v(OUT)=v(HALF) rise=4
meas tran edge_b when v(OUT)=v(HALF) rise=10
let f2 = 6/(edge_b - edge_a)
set f2 = "$&f2"
let target = 1.5 + 0.2*(5e6 - $f1)/($f2 - $f1)
set target = "$&target"
echo "# 5 MHz at Vctl = $target V"

* STEP THE SUPPLY
* The step goes up from the corner's supply, or down where that is already 3.6 V.
let nominal = v(VDD)[0]
let stepped = nominal + 0.1
if nominal > 3.55
  let stepped = nominal - 0.1
end
set nominal = "$&nominal"
set stepped = "$&stepped"
foreach supply $nominal $stepped
  alter vctl_src dc = $target
  alter vvdd dc = $supply
  tran 0.2n 3u 0 0.5n
  wrdata push_{$supply}.txt v(OUT) v(VDD)
end
.endc
.end
