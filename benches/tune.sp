* chevco tune: whole VCO at nine control voltages from 1.2 to 2.4 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.05u
.include benches/fixture.sp

* Two runs, each from PD high. The 1.2 V run stops at the fifth rising OUT edge, so the three
* periods measured leave out the first, which still carries the start-up of the bias. That
* edge comes near 17 us at the slow corner with 3.6 V. The second run is released at 1.35 V,
* waits 0.15 us after its first edge and takes four rising edges, then steps Vctl by 0.15 V at a
* rising edge for each further point, waits 0.15 us again and takes four rising edges. The
* bounds only end a ring that runs too slowly, and a point that reaches its bound writes no
* record, so the bench fails for want of that point rather than reading an earlier point's
* periods.
* At 1.2 V error control sets the step, at trtol = 1 under a 10 ns ceiling. From 1.35 V up the
* edges set it, so that run keeps the default trtol and a 0.5 ns ceiling. Run at trtol = 1 with
* a 20 ns ceiling, f(2.4 V) came out 0.19 % low (tt, 3.0 V), so the second run cannot continue
* the first.
.control
save v(OUT) v(VDD)

* The control values live in the const plot, which every transient's plot can read.
let threshold = @vhalf[dc]

* 1.2 V
let bound = 24u
option trtol=1
stop when v(OUT) > $&threshold
tran 1n $&bound 0 10n
let rise = 1
while rise < 5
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
  wrdata tune_1.200.txt v(OUT) v(VDD)
end

* 1.35 V, RELEASED AGAIN
let bound = 12u
option trtol=7
alter vctl_src dc = 1.35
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
  wrdata tune_1.350.txt v(OUT) v(VDD)
end

* 1.5 TO 2.4 V, STEPPED IN THE SAME RUN
foreach point 1.500 1.650 1.800 1.950 2.100 2.250 2.400
  alter vctl_src dc = $point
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
  delete all
  if time[length(time) - 1] < bound
    wrdata tune_{$point}.txt v(OUT) v(VDD)
  end
end
.endc
.end
