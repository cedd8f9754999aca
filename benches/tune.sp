* chevco tune: whole VCO at nine control voltages from 1.2 to 2.4 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.2 trel=0.2u
.include benches/fixture.sp

* The 1.2 V point runs 16 us, so that even the slow corner gives three whole periods
* after the first trip. The 1.35 V point, near 2 MHz at slow, runs 4 us, and the points from
* 1.5 V on (4 MHz and up) run 2.5 us, which still leaves several periods after the control
* loop has settled.
.control
save v(OUT) v(VDD)
tran 0.2n 16u 0 1n
wrdata tune_1.200.txt v(OUT) v(VDD)
alter vctl_src dc = 1.350
tran 0.2n 4u 0 0.5n
wrdata tune_1.350.txt v(OUT) v(VDD)
foreach point 1.500 1.650 1.800 1.950 2.100 2.250 2.400
  alter vctl_src dc = $point
  tran 0.2n 2.5u 0 0.5n
  wrdata tune_{$point}.txt v(OUT) v(VDD)
end
.endc
.end
