* watcg off: supply current with enable low, in each range
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

vdd vdd 0 {vdd}
ven enx 0 0
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

.control
* The mean over 0.5 to 1 us reads 0.1% above the mean over 1.5 to 2 us of a
* 2 us run at ff_hot, on the high side.
save i(vdd)
tran 1n 1u
meas tran idd_avg avg i(vdd) from=0.5u to=1u
let idd_high_ua = -1e6*idd_avg
echo "idd_high_ua = $&idd_high_ua"
set idd_high = "$&idd_high_ua"

* low_gain high while disabled
alterparam low_range=1
reset
save i(vdd)
tran 1n 1u
meas tran idd_low_avg avg i(vdd) from=0.5u to=1u
let idd_low_ua = -1e6*idd_low_avg
echo "idd_low_ua = $&idd_low_ua"
let idd_ua = max($idd_high, idd_low_ua)
echo "idd_ua = $&idd_ua"
.endc
.end
