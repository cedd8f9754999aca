* chevco tcap: capacitance on TC of the drawn timing capacitor against the kit's cap_cmim

* Both are biased at mid-supply, where tc spends its time, and driven with 1 V of AC.
vtc TC 0 dc {vdd/2} ac 1
vref REF 0 dc {vdd/2} ac 1
xdut TC 0 tcap
xref REF 0 cap_cmim w=17u l=17u

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ct = 1e15*imag(-i(vtc))/omega
let cref = 1e15*imag(-i(vref))/omega
let error = 100*abs(ct - cref)/cref
echo "ct_ff = $&ct"
echo "ref_ff = $&cref"
echo "error_pct = $&error"
.endc
.end
