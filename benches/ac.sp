* watcg ac: gain from the pad node into the mixer load and S11 at the source
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
Ren enx en 100
vsource emf 0 dc 0 ac 1
xinput emf rfin 0 fixture_input
xlna vdd 0 en rfin rfout lna
xload rfout 0 fixture_load

* 10 MHz steps with points exactly on both band edges
.control
ac lin 71 0.3e9 1.0e9
let gain = db(v(xload.mix)/v(rfin))
let s11 = db(2*v(xinput.src) - 1)
meas ac gain_min_db min gain from=0.3e9 to=1.0e9
meas ac s11_max_db max s11 from=0.3e9 to=1.0e9
meas ac gain_600m_db find gain at=0.6e9
meas ac s11_1g_db find s11 at=1.0e9

* 0.1 to 3 GHz for the datasheet plot
ac dec 50 0.1e9 3e9
let gain_wide = db(v(xload.mix)/v(rfin))
let s11_wide = db(2*v(xinput.src) - 1)
wrdata ac_wide.dat gain_wide s11_wide
.endc
.end
