* chevco power: average VDD current at 10 MHz
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.05u
.include benches/fixture.sp

* One run from PD high. It waits 0.15 us after the first rising OUT edge, by which the periods
* have settled within 0.01 %, and measures three periods at 1.8 V. Vctl then steps to 2.1 V and
* to the 10 MHz point, each time at a rising edge and followed by the same wait. A measurement
* that reaches the bound writes no record, so the bench fails.
.control
save v(OUT) v(HALF) v(VDD) i(vvdd)

* The control values live in the const plot, which every transient's plot can read.
let threshold = @vhalf[dc]
let bound = 4u

* FIND THE 10 MHZ CONTROL VOLTAGE
* Two points give the local slope, and the line through them is solved for 10 MHz.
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

alter vctl_src dc = 2.1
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
let target = 1.8 + 0.3*(10e6 - $f1)/($f2 - $f1)
set target = "$&target"
echo "# 10 MHz at Vctl = $target V"

* MEASURE
* Five whole periods after a 0.15 us wait
alter vctl_src dc = $target
if time[length(time) - 1] < bound
  let mark = time[length(time) - 1] + 0.15u
  delete all
  stop when time > $&mark
  resume
end
let rise = 0
while rise < 6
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
  let idd = -i(vvdd)
  wrdata power.txt v(OUT) v(VDD) idd
end
.endc
.end
