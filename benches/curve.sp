* chevco curve: whole VCO from Vctl = 0 V to VDD, with supply current and the current into VREF
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=0 trel=0.05u
.include benches/fixture.sp

* Up to Vref the VCO runs on the base current alone, near 0.3 to 0.5 MHz, so those points stop
* at their fifth rising OUT edge, as in the tuning bench. From 1.35 V the points follow in
* 0.15 V steps, each stopped at the fourth rising edge after a 0.15 us wait, and the last
* point is VDD itself.
.control
save v(OUT) v(VDD) i(vvdd) i(vref_src)

* The loop's vectors live in the const plot, which every transient's plot can read, because
* a vector made by let belongs to the plot of the last run and is lost at the next.
let threshold = @vhalf[dc]
let low_bound = 24u
let bound = 3.5u
foreach point 0.000 0.600 1.200
  alter vctl_src dc = $point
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
  let idd = -i(vvdd)
  let iref = i(vref_src)
  wrdata curve_{$point}.txt v(OUT) v(VDD) idd iref
end

setplot const
let top = @vvdd[dc]
let point = 1.35
while point < top - 0.01
  alter vctl_src dc = $&point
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
  let idd = -i(vvdd)
  let iref = i(vref_src)
  wrdata curve_{$&point}.txt v(OUT) v(VDD) idd iref
  setplot const
  let point = point + 0.15
end
alter vctl_src dc = $&top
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
let idd = -i(vvdd)
let iref = i(vref_src)
wrdata curve_{$&top}.txt v(OUT) v(VDD) idd iref
.endc
.end
