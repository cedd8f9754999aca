* chevco first_edge: first full-swing OUT edge after power-down release at four control voltages
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.05u
.include benches/fixture.sp

* Each point is its own release and stops once OUT has passed 90 % of VDD. At 1.2 V the first
* edge comes after 3 to 5 us, so the bound is 10 us there.
.control
save v(OUT) v(VDD) v(PD)
let top = 0.9*@vvdd[dc]
let bound = 10u
foreach point 1.200 1.350 1.800 2.400
  alter vctl_src dc = $point
  stop when v(OUT) > $&top
  tran 1n $&bound 0 1n
  let edge = time[length(time) - 1] + 20n
  delete all
  stop when time > $&edge
  if edge < bound
    resume
  end
  delete all
  wrdata edge_{$point}.txt v(OUT) v(VDD) v(PD)
end
.endc
.end
