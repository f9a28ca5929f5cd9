* watcg iip3: two tones at 500 and 510 MHz, -45 and -40 dBm each, available power, both ranges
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

* available power of one tone is EMF^2 / (8 Rs), EMF as amplitude
.param level_dbm=-45
.param emf={sqrt(8 * 50 * 1e-3 * pow(10, level_dbm / 10))}
vtone1 emf tone2 sin(0 {emf} 500e6)
vtone2 tone2 0 sin(0 {emf} 510e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* KLU in the deck, where it survives reset. It stays out of the [spice]
* options of the configuration because it breaks .noise.
.options klu

* Both levels lie where IM3 still rises 3 dB per dB, and the post script
* checks the slope between them.

* The tones set off a DC shift at g4, nc and the cascode gates, which settles
* through R_g4 C_c4 (42 ns at tt, about 80 ns at ss_cold) and drags the gain.
* At ss_cold the intercept rings about its settled value with a period of
* about 90 ns. The beat period from 150 to 250 ns reads within 0.02 dB of the
* settled value there, but a window ending 20 ns later reads up to 0.09 dB
* high, so the span must not be moved without a long run to check it. The
* mixer coupling behind rfout is not in the path.
* The output is written less its mean, so that the resolution check of the
* post script weighs the IM3 products against the swing and not the bias.
* The intercept reads about 0.01 dB lower for every ps of step at ss_cold
* (-7.19 dBm at 5 ps, -7.34 dBm at 20 ps, before M3 went to 32 um). With
* both blocks drawn, 25 ps reads every intercept within 0.07 dB of 20 ps.
.control
save v(emf) v(rfout)
tran 25p 250n 140n 25p
linearize v(emf) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
wrdata iip3_m45.dat v(emf) rfout_ac

alterparam level_dbm=-40
reset
tran 25p 250n 140n 25p
linearize v(emf) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
wrdata iip3_m40.dat v(emf) rfout_ac

* low range, both levels again
alterparam low_range=1
alterparam level_dbm=-45
reset
tran 25p 250n 140n 25p
linearize v(emf) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
wrdata iip3_low_m45.dat v(emf) rfout_ac

alterparam level_dbm=-40
reset
tran 25p 250n 140n 25p
linearize v(emf) v(rfout)
let rfout_ac = v(rfout) - mean(v(rfout))
wrdata iip3_low_m40.dat v(emf) rfout_ac
.endc
.end
