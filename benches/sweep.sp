* watcg sweep: one tone at 600 MHz or two at 500 and 510 MHz, level_dbm available per tone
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

* tones=1 puts one tone at 600 MHz and silences the second source, tones=2
* puts two at 500 and 510 MHz. The EMF amplitude gives EMF^2 / (8 Rs).
.param level_dbm=-40
.param tones=2
.param emf={sqrt(8*50*1e-3*pow(10,level_dbm/10))}
vtone1 emf tone2 sin(0 {emf} {600e6 - 100e6 * (tones - 1)})
vtone2 tone2 0 sin(0 {emf * (tones - 1)} 510e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* The window is the last 10 MHz beat period (220 to 320 ns), after five
* R_g4 C_c4 constants of 42 ns. The mixer node is written less its mean, so
* that the resolution check weighs the products against the swing.
.control
save v(emf) v(rfin) v(xload.mix)
tran 10p 320n 210n 10p
linearize v(emf) v(rfin) v(xload.mix)
let mix_ac = v(xload.mix) - mean(v(xload.mix))
let rfin_ac = v(rfin) - mean(v(rfin))
wrdata sweep.dat v(emf) rfin_ac mix_ac
.endc
.end
