* watcg core: gain of the drawn core from the pad node into the mixer load
.include benches/fixture.spice
.include circuits/lna_bias.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100
vsource emf 0 dc 0 ac 1
xinput emf rfin 0 fixture_input
xcore vdd 0 en low_gain rfin rfout vbn3 vbn4 vcg vcasc enable lna_core
xbias vdd 0 enable low_gain vbn3 vbn4 vcg vcasc lna_bias
xload rfout 0 fixture_load

.control
ac lin 141 0.3e9 1.0e9
let gain = db(v(xload.mix)/v(rfin))
meas ac gain_min_db min gain from=0.3e9 to=1.0e9
.endc
.end
