* watcg model: block runs that set the real-number model's parameters
.include benches/fixture.spice
.include circuits/lna.spice

.param level_dbm=-45
.param emf_two={sqrt(8 * 50 * 1e-3 * pow(10, level_dbm / 10))}
.param emf_one={sqrt(8 * 50 * 1e-3 * pow(10, -30 / 10))}
.param tones=0
.param enable_at=0

vdd vdd 0 {vdd}
ven enx 0 pwl(0 {vdd * (1 - enable_at)} 20n {vdd * (1 - enable_at)} 21n {vdd})
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range, and with
* toggled=1 the other range from 100 to 260 ns
.param low_range=0
.param toggled=0
.param range_other={abs(low_range - toggled)}
vrange rangex 0 pwl(0 {low_range * vdd} 100n {low_range * vdd} 101n {range_other * vdd}
+ 260n {range_other * vdd} 261n {low_range * vdd})
Rrange rangex low_gain 100

* AC and noise source, then two tones or one tone
vsource emf tone2 dc 0 ac 1 sin(0 {tones == 2 ? emf_two : emf_one} {tones == 2 ? 500e6 : 600e6})
vtone2 tone2 0 sin(0 {tones == 2 ? emf_two : 0} 510e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* circuit temperature in kelvin, for moving the source to 290 K
Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
let tcircuit = v(tkelvin)
echo "tcircuit = $&tcircuit"

* output and input noise at 600 MHz
noise v(xload.mix) vsource lin 3 500e6 700e6
setplot noise1
let onoise = onoise_spectrum[1]
let inoise = inoise_spectrum[1]
echo "onoise = $&onoise"
echo "inoise = $&inoise"

* band: gain from the pad node into the mixer node, then the 600 MHz point
ac dec 40 100e3 20e9
let gain = mag(v(xload.mix)/v(rfin))
wrdata model_ac.dat gain
ac lin 1 600e6 600e6
let gain = mag(v(xload.mix)/v(rfin))
let emf_gain = mag(v(xload.mix))
echo "ac_gain = $&gain"
echo "ac_emf_gain = $&emf_gain"

* two tones at 500 and 510 MHz, -45 and -40 dBm each
* KLU solves every transient, and reset brings back Sparse, which .noise
* needs. The steps of 25 ps here, 40 ps in the enable run and 50 ps in the
* range run read the gains within 0.01 dB and the intercept within 0.1 dB of
* 10 and 20 ps.
* Tones and products are read at rfout, where the intercept settles far
* sooner than at the mixer node, whose coupling (50 pF into 2 kohm) adds its
* own drift. The intercept is a pad amplitude, so the node drops out of it.
* At ss_cold the reading still rings with a period of about 90 ns. The beat
* period from 150 to 250 ns lands within 0.1% of a 620 ns run and one ending
* 10 ns to either side up to 0.6% off, so the span must not move without a
* long run to check it.
alterparam tones=2
alterparam level_dbm=-45
reset
save v(emf) v(rfin) v(rfout)
option klu
tran 25p 250n 140n 25p
linearize v(emf) v(rfin) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
let rfin_ac = v(rfin) - mean(v(rfin))
wrdata model_m45.dat v(emf) rfin_ac rfout_ac

alterparam level_dbm=-40
reset
save v(emf) v(rfin) v(rfout)
option klu
tran 25p 250n 140n 25p
linearize v(emf) v(rfin) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
let rfin_ac = v(rfin) - mean(v(rfin))
wrdata model_m40.dat v(emf) rfin_ac rfout_ac

* enable: en rises at 20 ns, a -30 dBm tone at 600 MHz
alterparam tones=1
alterparam enable_at=1
reset
save v(en) v(rfin) v(xload.mix) i(vdd)
option klu
tran 40p 420n 0 40p
linearize v(en) v(rfin) v(xload.mix) i(vdd)
let idd = -i(vdd)
wrdata model_enable.dat v(en) v(rfin) v(xload.mix) idd

* low range, noise, band and two tones as above
alterparam low_range=1
alterparam tones=0
alterparam enable_at=0
reset
noise v(xload.mix) vsource lin 3 500e6 700e6
setplot previous
let onoise = onoise_spectrum[1]
let inoise = inoise_spectrum[1]
echo "onoise_low = $&onoise"
echo "inoise_low = $&inoise"

ac dec 40 100e3 20e9
let gain = mag(v(xload.mix)/v(rfin))
wrdata model_ac_low.dat gain
ac lin 1 600e6 600e6
let gain = mag(v(xload.mix)/v(rfin))
echo "ac_gain_low = $&gain"

alterparam tones=2
alterparam level_dbm=-45
reset
save v(emf) v(rfin) v(rfout)
option klu
tran 25p 250n 140n 25p
linearize v(emf) v(rfin) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
let rfin_ac = v(rfin) - mean(v(rfin))
wrdata model_m45_low.dat v(emf) rfin_ac rfout_ac

alterparam level_dbm=-40
reset
save v(emf) v(rfin) v(rfout)
option klu
tran 25p 250n 140n 25p
linearize v(emf) v(rfin) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
let rfin_ac = v(rfin) - mean(v(rfin))
wrdata model_m40_low.dat v(emf) rfin_ac rfout_ac

* range toggles with en high and a -30 dBm tone at 600 MHz, from the low
* range up at 100 ns and down again at 260 ns
alterparam tones=1
alterparam toggled=1
reset
save v(low_gain) v(rfin) v(xload.mix)
option klu
tran 50p 420n 0 50p
linearize v(low_gain) v(rfin) v(xload.mix)
wrdata model_range.dat v(low_gain) v(rfin) v(xload.mix)
.endc
.end
