* watcg wake: settling after every enable edge with 47 pF and 100 pF DC blocks, both ranges
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* KLU with 1 Tohm from every node to ground. With both blocks drawn, KLU
* alone stopped the low range's 47 pF run at ss_cold with a timestep too
* small at the re-enable after 100 ns off. The shunts move the active power
* by at most 0.1 uW, and every settling time is the sparse solver's.
.options klu rshunt=1e12

.param cblock=47p
vdd vdd 0 {vdd}

* en rises from the off operating point, then after 20, 100 and 500 ns off.
* The first three on times are 250 ns, which leaves the 50 ns hold of the
* post after an edge that settles in under 200 ns. The last one is kept
* at 300 ns, because the final amplitude is taken at its end and the output
* still creeps by about 0.15 dB between 250 and 300 ns.
ven enx 0 pwl(0 0 20n 0 21n {vdd} 270n {vdd} 271n 0
+ 290n 0 291n {vdd} 540n {vdd} 541n 0
+ 640n 0 641n {vdd} 890n {vdd} 891n 0
+ 1390n 0 1391n {vdd})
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
* than one period against a 20 ps run. Take care with coarser steps. 90 and
* 100 ps shift the settling after the first two edges by up to 0.11 dB, and
* at ff_hot the low range dips to 0.99 dB below its final amplitude 65 ns
* after the third edge, so 83.3 ps already moves that edge from 38 to 67 ns.
save v(en) v(rfout) v(vdd) i(vdd)
tran 80p 1690n 0 80p
meas tran idd_avg avg i(vdd) from=1640n to=1690n
let p_mw = -1000*idd_avg*v(vdd)[0]
echo "p_mw = $&p_mw"
linearize v(en) v(rfout)
wrdata wake47.dat v(en) v(rfout)

* the largest DC block that the datasheet allows
alterparam cblock=100p
reset
tran 80p 1690n 0 80p
linearize v(en) v(rfout)
wrdata wake100.dat v(en) v(rfout)

* low range, both DC blocks
alterparam low_range=1
alterparam cblock=47p
reset
tran 80p 1690n 0 80p
meas tran idd_low_avg avg i(vdd) from=1640n to=1690n
let p_low_mw = -1000*idd_low_avg*v(vdd)[0]
echo "p_low_mw = $&p_low_mw"
linearize v(en) v(rfout)
wrdata wake47_low.dat v(en) v(rfout)

alterparam cblock=100p
reset
tran 80p 1690n 0 80p
linearize v(en) v(rfout)
wrdata wake100_low.dat v(en) v(rfout)
.endc
.end
