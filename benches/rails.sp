* watcg rails: gain, S11 and noise figure with a bond wire on each rail
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

.param lrail=1n
vdd vdd 0 {vdd}
xsupply vdd 0 vddchip vsschip fixture_supply lrail={lrail}
ven enx 0 {vdd}
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100

* source and DC block on the board, pad and mixer load on the chip
vsource emf 0 dc 0 ac 1
Rsource emf src 50
Cblock src board 47p
Lbond board rfin 1n
Cpad rfin vsschip 150f
xlna vddchip vsschip en low_gain rfin rfout lna
xload rfout vsschip fixture_load

Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
set tcircuit = $&v(tkelvin)

ac lin 71 0.3e9 1.0e9
let gain = db((v(xload.mix) - v(vsschip))/(v(rfin) - v(vsschip)))
let s11 = db(2*v(src) - 1)
meas ac gain_min_db min gain from=0.3e9 to=1.0e9
meas ac s11_max_db max s11 from=0.3e9 to=1.0e9

noise v(xload.mix, vsschip) vsource lin 15 0.3e9 1.0e9
setplot noise1
let nf = 10*log10(1 + (inoise_spectrum^2 - 4*1.380649e-23*$tcircuit*50) / (4*1.380649e-23*290*50))
let nf_db = nf[6]
let nf_max_db = vecmax(nf)
echo "nf_db = $&nf_db"
echo "nf_max_db = $&nf_max_db"
.endc
.end
