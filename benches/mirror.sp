* chevco mirror: copy ratio from the summing diode into the charge and discharge sources
.include build/xschem/delay.spice

* The delay stage is included because the mirror's configuration lists the mirror alone. Its
* switches load the two outputs as they do in the VCO, with tc held at mid-supply: FB low steers
* the charge current into tc and the discharge current into its dump diode, FB high the reverse.
* A run keeps its mismatch draw across alterparam, so both outputs come from one sample.

vvdd VDD 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}

* INPUT
* The half current Ic/2 at the low end (1.5 I0 at Vctl = Vref) and near the top of the tuning range
.param high=0 charge=1
iin 0 SUM dc {high ? 18u : 0.35u}

* DEVICE UNDER TEST AND ITS LOAD
xdut SUM ICH IDIS PD PDB VDD 0 mirror
xload FB TC ICH IDIS PD VDD 0 delay
vfb FB 0 dc {charge ? 0 : vdd}
vtc TC 0 dc {vdd/2}

.control
save i(vtc)

* LOW END
op
let ich_low = i(vtc)/(2*0.35e-6)
alterparam charge=0
reset
op
let idis_low = -i(vtc)/(2*0.35e-6)
let ich_low = op1.ich_low

* TOP OF RANGE
alterparam high=1
alterparam charge=1
reset
op
let ich_high = i(vtc)/(2*18e-6)
alterparam charge=0
reset
op
let idis_high = -i(vtc)/(2*18e-6)
let ich_high = op3.ich_high
let ich_low = op1.ich_low
let idis_low = op2.idis_low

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
