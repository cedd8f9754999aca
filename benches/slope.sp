* chevco slope: two-point tuning gain of the whole VCO at 1.35 and 2.4 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.35 trel=0.05u
.include benches/fixture.sp

* Each point waits 0.15 us after its first rising OUT edge and stops at the fourth rising edge
* after that, as the tune bench does from 1.35 V up.
.control
save v(OUT) v(VDD)
let threshold = @vhalf[dc]
let bound = 4u
foreach point 1.350 2.400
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
  wrdata slope_{$point}.txt v(OUT) v(VDD)
end
.endc
.end
