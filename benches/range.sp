* watcg range: tone gain and DC step at the mixer node as low_gain toggles
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* KLU solver, set in the deck and not for every bench, because it
* breaks .noise
.options klu

vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 20n 0 21n {vdd})
Ren enx en 100

* gain range, 0 to start in the high range and 1 to start in the low range.
* low_gain toggles at 400 ns and back at 700 ns, 300 ns on each side.
.param low_range=0
vrange rangex 0 pwl(0 {low_range*vdd} 400n {low_range*vdd} 401n {(1-low_range)*vdd}
+ 700n {(1-low_range)*vdd} 701n {low_range*vdd})
Rrange rangex low_gain 100

* -30 dBm available
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* 80 ps is 21 points a period of the tone
.control
save v(low_gain) v(rfin) v(xload.mix)
tran 80p 1000n 0 80p
linearize v(low_gain) v(rfin) v(xload.mix)
wrdata range.dat v(low_gain) v(rfin) v(xload.mix)
.endc
.end
