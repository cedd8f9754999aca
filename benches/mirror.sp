* chevco mirror: copy ratio from the summing diode into the charge and discharge sources

vvdd VDD 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}

* INPUT
* The half current Ic/2 at the low end (1.5 I0 at Vctl = Vref) and near the top of the tuning range
.param high=0
iin 0 SUM dc {high ? 18u : 0.35u}

* OUTPUTS
* Each output is held where the delay stage's switch puts it at the start of a ramp. The
* switch's gate is at the rail, so ICH sits at the charge switch's Vsg and IDIS at VDD less
* the discharge switch's Vgs, both at Ic. The lines are fitted to the switches at tt from 3.0
* to 3.6 V, and the other corners move them by less than 0.15 V.
vich ICH 0 dc {high ? 0.23*vdd + 0.92 : 0.22*vdd + 0.58}
vidis IDIS 0 dc {high ? 0.88*vdd - 0.88 : 0.88*vdd - 0.61}

* DEVICE UNDER TEST
xdut SUM ICH IDIS PD PDB VDD 0 mirror

.control
save i(vich) i(vidis)

* LOW END
op
let ich_low = i(vich)/(2*0.35e-6)
let idis_low = -i(vidis)/(2*0.35e-6)

* TOP OF RANGE
alterparam high=1
reset
op
let ich_high = i(vich)/(2*18e-6)
let idis_high = -i(vidis)/(2*18e-6)
* The first point's vectors stay in the first plot.
let ich_low = op1.ich_low
let idis_low = op1.idis_low

* Largest error of the two outputs at each point, as (a + b + |a - b|)/2 because max() takes no
* pair here. The row is the top of the range, where the copy sets the gain. The low end runs in
* weak inversion, where one seed's spread is about 5 %, and it is printed for the record.
let error_low = (abs(ich_low - 1) + abs(idis_low - 1) + abs(abs(ich_low - 1) - abs(idis_low - 1)))/2
let error_high = (abs(ich_high - 1) + abs(idis_high - 1) + abs(abs(ich_high - 1) - abs(idis_high - 1)))/2
let ratio_error_pct = 100*error_high
let low_ratio_error_pct = 100*error_low
let low_imbalance_pct = 100*abs(ich_low/idis_low - 1)
echo "ich_ratio_low = $&ich_low"
echo "idis_ratio_low = $&idis_low"
echo "ich_ratio_high = $&ich_high"
echo "idis_ratio_high = $&idis_high"
echo "low_ratio_error_pct = $&low_ratio_error_pct"
echo "low_imbalance_pct = $&low_imbalance_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
