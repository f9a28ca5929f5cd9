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
save i(vdd)
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let idd_high_ua = -1e6*idd_avg
echo "idd_high_ua = $&idd_high_ua"
set idd_high = "$&idd_high_ua"

* low_gain high while disabled
alterparam low_range=1
reset
save i(vdd)
tran 1n 2u
meas tran idd_low_avg avg i(vdd) from=1.5u to=2u
let idd_low_ua = -1e6*idd_low_avg
echo "idd_low_ua = $&idd_low_ua"
let idd_ua = max($idd_high, idd_low_ua)
echo "idd_ua = $&idd_ua"
.endc
.end
