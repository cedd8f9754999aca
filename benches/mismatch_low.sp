* chevco mismatch_low: whole VCO at Vctl = 1.2 V, one mismatch sample per run
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.05u
.include benches/fixture.sp

* The run stops at the fifth rising OUT edge, so the three periods measured leave out the first,
* which still carries the start-up of the bias (0.18 % short in one slow sample). That edge comes
* near 17 us at the slow corner and after 12.5 to 15 us at the fast corner. A sample slower
* than the 24 us bound ends with too few edges and fails.
* The step is set by error control at trtol = 1 with a 10 ns ceiling, because a fixed 1 ns
* ceiling at the default trtol spent most of its points on straight ramps, and a 20 ns ceiling
* at the default trtol moved f by 0.86 %. At trtol = 1 a 20 ns ceiling still let single periods
* at the slow corner jump by about 1.2 %, and 10 ns kept every period within 0.02 % of the 1 ns
* deck's.
.control
save v(OUT) v(VDD)
let threshold = @vhalf[dc]
let bound = 24u
stop when v(OUT) > $&threshold
option trtol=1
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
wrdata mm.txt v(OUT) v(VDD)
.endc
.end
