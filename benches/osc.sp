* chevco osc: whole VCO at Vctl = 1.8 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.05u
.include benches/fixture.sp

* The run waits 0.15 us after the first rising OUT edge, by which the periods have settled
* within 0.01 %, and stops at the fourth rising edge after that, near 1.2 us at the slow corner.
* A ring that stops runs to the 2 us bound, and its swing is taken over the last 1 us.
.control
save v(OUT) v(VDD)
let threshold = @vhalf[dc]
let bound = 2u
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
wrdata osc.txt v(OUT) v(VDD)
.endc
.end
