* chevco push: 5 MHz point, supply stepped by 0.1 V inside 3.0 to 3.6 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.5 trel=0.05u
.include benches/fixture.sp

* Three runs, each from PD high. The first waits 0.15 us after the first rising OUT edge, by
* which the periods have settled within 0.01 %, measures three periods at 1.5 V, then steps Vctl
* to 1.7 V at a rising edge and measures again after the same wait. The 5 MHz point is then
* measured at the corner's supply and at the stepped supply, each from its own release, so the
* two frequencies whose difference is the figure are taken alike. A measurement that reaches the
* bound writes no record, so the bench fails.
.control
save v(OUT) v(HALF) v(VDD)

* The control values live in the const plot, which every transient's plot can read.
let threshold = @vhalf[dc]
let bound = 4u

* FIND THE 5 MHZ CONTROL VOLTAGE
stop when v(OUT) > $&threshold
tran 0.5n $&bound 0 0.5n
if time[length(time) - 1] < bound
  let mark = time[length(time) - 1] + 0.15u
  delete all
  stop when time > $&mark
  resume
end
let rise = 0
while rise < 4
  delete all
  stop when v(OUT) < $&threshold
  if time[length(time) - 1] < bound
    resume
  end
  delete all
  stop when v(OUT) > $&threshold
  if time[length(time) - 1] < bound
    resume
  end
  let rise = rise + 1
end
meas tran edge_a when v(OUT)=v(HALF) rise=1 from=$&mark
meas tran edge_b when v(OUT)=v(HALF) rise=4 from=$&mark
let f1 = 3/(edge_b - edge_a)
set f1 = "$&f1"

alter vctl_src dc = 1.7
if time[length(time) - 1] < bound
  let mark = time[length(time) - 1] + 0.15u
  delete all
  stop when time > $&mark
  resume
end
let rise = 0
while rise < 4
  delete all
  stop when v(OUT) < $&threshold
  if time[length(time) - 1] < bound
    resume
  end
  delete all
  stop when v(OUT) > $&threshold
  if time[length(time) - 1] < bound
    resume
  end
  let rise = rise + 1
end
meas tran edge_a when v(OUT)=v(HALF) rise=1 from=$&mark
meas tran edge_b when v(OUT)=v(HALF) rise=4 from=$&mark
let f2 = 3/(edge_b - edge_a)
set f2 = "$&f2"
let target = 1.5 + 0.2*(5e6 - $f1)/($f2 - $f1)
set target = "$&target"
echo "# 5 MHz at Vctl = $target V"

* STEP THE SUPPLY
* The step goes up from the corner's supply, or down where that is already 3.6 V. The
* threshold follows the stepped supply.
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
  setplot const
  let threshold = $supply/2
  stop when v(OUT) > $&threshold
  tran 0.5n $&bound 0 0.5n
  if time[length(time) - 1] < bound
    let settle = time[length(time) - 1] + 0.15u
    delete all
    stop when time > $&settle
    resume
  end
  let rise = 0
  while rise < 4
    delete all
    stop when v(OUT) < $&threshold
    if time[length(time) - 1] < bound
      resume
    end
    delete all
    stop when v(OUT) > $&threshold
    if time[length(time) - 1] < bound
      resume
    end
    let rise = rise + 1
  end
  delete all
  if time[length(time) - 1] < bound
    wrdata push_{$supply}.txt v(OUT) v(VDD)
  end
end
.endc
.end
