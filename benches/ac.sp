* watcg ac: gain from the pad node into the mixer load and S11 at the source, both ranges
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100
vsource emf 0 dc 0 ac 1
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* 10 MHz steps with points exactly on both band edges
.control
ac lin 71 0.3e9 1.0e9
let gain = db(v(xload.mix)/v(rfin))
let s11 = db(2*v(xinput.src) - 1)
meas ac gain_min_db min gain from=0.3e9 to=1.0e9
meas ac s11_high_max_db max s11 from=0.3e9 to=1.0e9
meas ac gain_600m_db find gain at=0.6e9
meas ac s11_1g_db find s11 at=1.0e9
set gain_high = "$&gain_600m_db"
set s11_high = "$&s11_high_max_db"

* 0.1 to 3 GHz for the datasheet plot
ac dec 50 0.1e9 3e9
let gain_wide = db(v(xload.mix)/v(rfin))
let s11_wide = db(2*v(xinput.src) - 1)
wrdata ac_wide.dat gain_wide s11_wide

* low range
alterparam low_range=1
reset
ac lin 71 0.3e9 1.0e9
let gain = db(v(xload.mix)/v(rfin))
let s11 = db(2*v(xinput.src) - 1)
meas ac gain_low_min_db min gain from=0.3e9 to=1.0e9
meas ac gain_low_max_db max gain from=0.3e9 to=1.0e9
meas ac s11_low_max_db max s11 from=0.3e9 to=1.0e9
meas ac gain_low_600m_db find gain at=0.6e9
let gain_low_flat_db = gain_low_max_db - gain_low_min_db
let gain_step_db = $gain_high - gain_low_600m_db
let s11_max_db = max($s11_high, s11_low_max_db)
echo "gain_low_flat_db = $&gain_low_flat_db"
echo "gain_step_db = $&gain_step_db"
echo "s11_max_db = $&s11_max_db"

ac dec 50 0.1e9 3e9
let gain_wide = db(v(xload.mix)/v(rfin))
let s11_wide = db(2*v(xinput.src) - 1)
wrdata ac_wide_low.dat gain_wide s11_wide
.endc
.end
