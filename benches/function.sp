* watcg function: enable rises, a 600 MHz tone reaches the mixer load, in each range
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* KLU solver, set in the deck and not for every bench, because it
* breaks .noise
.options klu

vdd vdd 0 {vdd}
ven enx 0 pulse(0 {vdd} 20n 1n 1n 1 2)
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100

* -30 dBm available
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

.control
save v(rfin) v(xload.mix) v(rfout) v(xlna.xcore.n1) i(vdd)
tran 40p 400n 0 40p
* tone amplitudes by correlation over 30 whole periods, so that the slow
* settling of the mixer coupling capacitor does not count as signal
let wt = 2*pi*600e6*time
let in_cos = v(rfin)*cos(wt)
let in_sin = v(rfin)*sin(wt)
let out_cos = v(xload.mix)*cos(wt)
let out_sin = v(xload.mix)*sin(wt)
meas tran ic integ in_cos from=350n to=400n
meas tran is integ in_sin from=350n to=400n
meas tran oc integ out_cos from=350n to=400n
meas tran os integ out_sin from=350n to=400n
let gain_db = 10*log10((oc^2 + os^2)/(ic^2 + is^2))
echo "gain_db = $&gain_db"
meas tran rfin_dc avg v(rfin) from=350n to=400n
meas tran n1_dc avg v(xlna.xcore.n1) from=350n to=400n
meas tran rfout_dc avg v(rfout) from=350n to=400n
let m1_vds = n1_dc - rfin_dc
echo "m1_vds = $&m1_vds"
meas tran idd_avg avg i(vdd) from=350n to=400n
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"

* the same run in the low range
alterparam low_range=1
reset
save v(rfin) v(xload.mix) v(rfout) i(vdd)
tran 40p 400n 0 40p
let wt = 2*pi*600e6*time
let in_cos = v(rfin)*cos(wt)
let in_sin = v(rfin)*sin(wt)
let out_cos = v(xload.mix)*cos(wt)
let out_sin = v(xload.mix)*sin(wt)
meas tran ic_low integ in_cos from=350n to=400n
meas tran is_low integ in_sin from=350n to=400n
meas tran oc_low integ out_cos from=350n to=400n
meas tran os_low integ out_sin from=350n to=400n
let gain_low_db = 10*log10((oc_low^2 + os_low^2)/(ic_low^2 + is_low^2))
echo "gain_low_db = $&gain_low_db"
meas tran rfout_low_dc avg v(rfout) from=350n to=400n
meas tran idd_low_avg avg i(vdd) from=350n to=400n
let idd_low_ma = -1000*idd_low_avg
echo "idd_low_ma = $&idd_low_ma"
.endc
.end
