* chevco curve: whole VCO from Vctl = 0 V to VDD, with supply current and the current into VREF
.include spice/control.spice
.include spice/vco_core.spice
.include spice/chevco.spice
.param vctl=0 trel=0.2u
.include benches/fixture.sp

* Up to Vref the VCO runs on I0 alone, near 0.4 MHz, so those points run 16 us. From 1.35 V
* the points run 3.5 us in 0.15 V steps, and the last point is VDD itself.
.control
save v(OUT) v(VDD) i(vvdd) i(vref_src)
foreach point 0.000 0.600 1.200
  alter vctl_src dc = $point
  tran 0.2n 16u 0 1n
  let idd = -i(vvdd)
  let iref = i(vref_src)
  wrdata curve_{$point}.txt v(OUT) v(VDD) idd iref
end

* The loop's vectors live in the const plot, which every transient's plot can read, because
* a vector made by let belongs to the plot of the last run and is lost at the next.
setplot const
let top = @vvdd[dc]
let point = 1.35
while point < top - 0.01
  alter vctl_src dc = $&point
  tran 0.2n 3.5u 0 0.5n
  let idd = -i(vvdd)
  let iref = i(vref_src)
  wrdata curve_{$&point}.txt v(OUT) v(VDD) idd iref
  setplot const
  let point = point + 0.15
end
alter vctl_src dc = $&top
tran 0.2n 3.5u 0 0.5n
let idd = -i(vvdd)
let iref = i(vref_src)
wrdata curve_{$&top}.txt v(OUT) v(VDD) idd iref
.endc
.end
