* chevco cosim: whole VCO, level shifter and the test counter in d_cosim, 16-cycle window at Vctl = 1.8 V
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=1.8 trel=0.2u
.include benches/fixture.sp

* TESTER
* TEST rises soon after PD release, so the tester domain leaves reset while the VCO starts.
* TCLK runs at 1 MHz with 1 ns edges through 1 kOhm.
vtest_cosim test_c 0 pwl(0 0 0.5u 0 0.501u {vddl})
rtest_cosim test_c TEST_C 1k
vtclk tclk_s 0 pulse(0 {vddl} 0.7u 1n 1n 499n 1u)
rtclk tclk_s TCLK 1k
ctclk TCLK 0 20f

* COUNTER
* The fixture ties the level shifter's TEST pin high, so the counter sees its own TEST here.
abridge_in [TCLK LCLK TEST_C] [tclk_d lclk_d test_d] to_logic
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2}
azero low zero_logic
.model zero_logic d_pulldown
aone high one_logic
.model one_logic d_pullup
acounter [tclk_d lclk_d test_d low low low
+ low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high]
+ [window pass done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_rtl
.model counter_rtl d_cosim simulation="$ROOT/build/cosim/counter_cosim.so"
abridge_out [window pass done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [a_window a_pass a_done a_c13 a_c12 a_c11 a_c10 a_c9 a_c8 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1

* DONE rises near 22.7 us at every corner, so the run ends at 23 us. XSPICE devices make ngspice
* cut trtol from 7 to 1 for the whole run, which nearly doubled its time steps. xtrtol keeps the
* analog part at the trtol of every other bench. The ceiling is 1 ns, which gave the same count
* and edges as 0.5 ns at every corner on the clamped V-to-I stage with 14 % fewer time points.
* On the circuit before the clamp it took COUNT at slow from 138 to 137 against 137 edges, because
* a boundary edge 2.5 ns before the window no longer reached the counter inside it.
.control
set xtrtol=7
save v(OUT) v(VDD) v(a_window) v(a_pass) v(a_done)
+ v(a_c13) v(a_c12) v(a_c11) v(a_c10) v(a_c9) v(a_c8) v(a_c7) v(a_c6) v(a_c5) v(a_c4) v(a_c3) v(a_c2) v(a_c1) v(a_c0)
tran 0.5n 23u 0 1n
wrdata cosim.txt v(OUT) v(VDD) v(a_window) v(a_pass) v(a_done)
+ v(a_c13) v(a_c12) v(a_c11) v(a_c10) v(a_c9) v(a_c8) v(a_c7) v(a_c6) v(a_c5) v(a_c4) v(a_c3) v(a_c2) v(a_c1) v(a_c0)
.endc
.end
