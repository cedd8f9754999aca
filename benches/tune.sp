* chevco tune: whole VCO at nine control voltages from 1.2 to 2.4 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.05u
.include benches/fixture.sp

* Each run stops as soon as it holds the three periods that are measured. At 1.2 V these follow
* the first period, which still carries the start-up of the bias, and the fifth rising OUT
* edge comes near 17 us at the slow corner with 3.6 V. From 1.35 V up they follow a 0.15 us wait
* after the first edge, by which the periods have settled within 0.01 % at every corner. The
* bounds only end a ring that runs too slowly, which then fails for want of edges.
* The 1.2 V point keeps steps of up to 1 ns. At 2 ns one run stopped with "timestep too small",
* and at 5 ns single periods jumped by 0.4 %. The other points keep 0.5 ns, because 1 ns moved
* their frequencies by up to 0.03 % and the linearity by 0.3 %.
.control
save v(OUT) v(VDD)

* The control values live in the const plot, which every transient's plot can read.
let threshold = @vhalf[dc]
let low_bound = 24u
let bound = 4u

* 1.2 V
stop when v(OUT) > $&threshold
tran 1n $&low_bound 0 1n
let rise = 1
while rise < 5
  delete all
  stop when v(OUT) < $&threshold
  if time[length(time) - 1] < low_bound
    resume
  end
  delete all
  stop when v(OUT) > $&threshold
  if time[length(time) - 1] < low_bound
    resume
  end
  let rise = rise + 1
end
delete all
wrdata tune_1.200.txt v(OUT) v(VDD)

* 1.35 TO 2.4 V
foreach point 1.350 1.500 1.650 1.800 1.950 2.100 2.250 2.400
  alter vctl_src dc = $point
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
  wrdata tune_{$point}.txt v(OUT) v(VDD)
end
.endc
.end
