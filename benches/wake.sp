* watcg wake: settling after every enable edge with 47 pF and 100 pF DC blocks, both ranges
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* KLU solver, set in the deck and not for every bench, because it
* breaks .noise
.options klu

.param cblock=47p
vdd vdd 0 {vdd}

* en rises from the off operating point, then after 20, 100 and 500 ns off,
* with 300 ns on each time
ven enx 0 pwl(0 0 20n 0 21n {vdd} 320n {vdd} 321n 0
+ 340n 0 341n {vdd} 640n {vdd} 641n 0
+ 740n 0 741n {vdd} 1040n {vdd} 1041n 0
+ 1540n 0 1541n {vdd})
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100

* -30 dBm available
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input cblock={cblock}
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

.control
* 80 ps is 21 points a period of the tone. At ss_cold no edge moves by more
* than one period against a 20 ps run, while 90 and 100 ps shift the
* settling after the first two edges by up to 0.11 dB.
save v(en) v(rfout) v(vdd) i(vdd)
tran 80p 1840n 0 80p
meas tran idd_avg avg i(vdd) from=1790n to=1840n
let p_mw = -1000*idd_avg*v(vdd)[0]
echo "p_mw = $&p_mw"
linearize v(en) v(rfout)
wrdata wake47.dat v(en) v(rfout)

* the largest DC block that the datasheet allows
alterparam cblock=100p
reset
tran 80p 1840n 0 80p
linearize v(en) v(rfout)
wrdata wake100.dat v(en) v(rfout)

* low range, both DC blocks
alterparam low_range=1
alterparam cblock=47p
reset
tran 80p 1840n 0 80p
meas tran idd_low_avg avg i(vdd) from=1790n to=1840n
let p_low_mw = -1000*idd_low_avg*v(vdd)[0]
echo "p_low_mw = $&p_low_mw"
linearize v(en) v(rfout)
wrdata wake47_low.dat v(en) v(rfout)

alterparam cblock=100p
reset
tran 80p 1840n 0 80p
linearize v(en) v(rfout)
wrdata wake100_low.dat v(en) v(rfout)
.endc
.end
