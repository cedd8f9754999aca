* chevco mismatch_high: whole VCO at Vctl = 2.4 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=2.4 trel=0.05u
.include benches/fixture.sp

* The run waits 0.15 us after the first rising OUT edge, by which the periods have settled
* within 0.01 %, and stops at the fourth rising edge after that, near 1 us at the slow corner.
.control
save v(OUT) v(VDD)
let threshold = @vhalf[dc]
let bound = 1.5u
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
wrdata mm.txt v(OUT) v(VDD)
.endc
.end
