* watcg typ: the whole LNA at typical over a band, both ranges
* make typ puts FSTART and FSTOP in and supplies header.spice
.include header.spice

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

Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
set tcircuit = $&v(tkelvin)
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"

ac lin 141 FSTART FSTOP
let gain = db(v(rfout)/v(rfin))
let s11 = db(2*v(xinput.src) - 1)
meas ac gain_min_db min gain
meas ac gain_max_db max gain
meas ac s11_max_db max s11

noise v(rfout) vsource lin 15 FSTART FSTOP
setplot noise1
let nf = 10*log10(1 + (inoise_spectrum^2 - 4*1.380649e-23*$tcircuit*50) / (4*1.380649e-23*290*50))
let nf_min_db = vecmin(nf)
let nf_max_db = vecmax(nf)
echo "nf_min_db = $&nf_min_db"
echo "nf_max_db = $&nf_max_db"
print frequency nf

* low range
alterparam low_range=1
reset
ac lin 141 FSTART FSTOP
let gain = db(v(rfout)/v(rfin))
let s11 = db(2*v(xinput.src) - 1)
meas ac gain_low_min_db min gain
meas ac gain_low_max_db max gain
meas ac s11_low_max_db max s11
noise v(rfout) vsource lin 15 FSTART FSTOP
setplot noise3
let nf = 10*log10(1 + (inoise_spectrum^2 - 4*1.380649e-23*$tcircuit*50) / (4*1.380649e-23*290*50))
let nf_low_min_db = vecmin(nf)
let nf_low_max_db = vecmax(nf)
echo "nf_low_min_db = $&nf_low_min_db"
echo "nf_low_max_db = $&nf_low_max_db"
.endc
.end
