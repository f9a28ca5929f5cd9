* watcg wake: settling after every enable edge with 47 pF and 100 pF DC blocks, both ranges
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* KLU with 1 Tohm from every node to ground. With both blocks drawn, KLU
* alone stopped the low range's 47 pF run at ss_cold with a timestep too
* small at the re-enable after 100 ns off. The shunts move the active power
* by at most 0.1 uW, and every settling time is the sparse solver's.
.options klu rshunt=1e12

.param cblock=47p buffer=0
vdd vdd 0 {vdd}

* en rises from the off operating point, then again after 1.0, 1.5, 2.0,
* 2.5, 3.0, 20 and 100 ns off, each 50% to 50%. Every on time is 250 ns,
* which leaves the 50 ns hold of the post after an edge that settles in
* under 200 ns. The last one is kept at 300 ns, because the final amplitude
* is taken at its end and the output still moves by up to 0.07 dB between
* 250 and 300 ns.
*
*   edge   1     2      3      4      5       6       7       8
*   off    -     1.0    1.5    2.0    2.5     3.0     20      100
*   50%    20.5  271.5  523.0  775.0  1027.5  1280.5  1550.5  1900.5
*
* The 47 pF runs drive en from a 1 ns ramp through 100 ohm, the 100 pF runs
* from a kit buffer on the chip's rails with 100 ps edges at its input. The
* driver that a run does not use is left open through 1 Tohm.
vramp ramp 0 pwl(0 0 20n 0 21n {vdd}
+ 270n {vdd} 271n 0 272n {vdd}
+ 521n {vdd} 522n 0 522.5n 0 523.5n {vdd}
+ 772.5n {vdd} 773.5n 0 774.5n 0 775.5n {vdd}
+ 1024.5n {vdd} 1025.5n 0 1027n 0 1028n {vdd}
+ 1277n {vdd} 1278n 0 1280n 0 1281n {vdd}
+ 1530n {vdd} 1531n 0 1550n 0 1551n {vdd}
+ 1800n {vdd} 1801n 0 1900n 0 1901n {vdd})
Rramp ramp en {buffer ? 1e12 : 100}

vbufin bufin 0 pwl(0 0 20.45n 0 20.55n {vdd}
+ 270.45n {vdd} 270.55n 0 271.45n 0 271.55n {vdd}
+ 521.45n {vdd} 521.55n 0 522.95n 0 523.05n {vdd}
+ 772.95n {vdd} 773.05n 0 774.95n 0 775.05n {vdd}
+ 1024.95n {vdd} 1025.05n 0 1027.45n 0 1027.55n {vdd}
+ 1277.45n {vdd} 1277.55n 0 1280.45n 0 1280.55n {vdd}
+ 1530.45n {vdd} 1530.55n 0 1550.45n 0 1550.55n {vdd}
+ 1800.45n {vdd} 1800.55n 0 1900.45n 0 1900.55n {vdd})
xbuffer bufin 0 0 vdd vdd bufout sky130_fd_sc_hd__buf_2
Rbuffer bufout en {buffer ? 1 : 1e12}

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
tran 80p 2201n 0 80p
meas tran idd_avg avg i(vdd) from=2151n to=2201n
let p_mw = -1000*idd_avg*v(vdd)[0]
echo "p_mw = $&p_mw"
linearize v(en) v(rfout)
wrdata wake47.dat v(en) v(rfout)

* the largest DC block that the datasheet allows, en from the buffer, and
* the short off times as the buffer delivers them at en
alterparam cblock=100p
alterparam buffer=1
reset
tran 80p 2201n 0 80p
let middle = v(vdd)[0]/2
meas tran buffer_off1 trig v(en) val=$&middle fall=1 targ v(en) val=$&middle rise=2
meas tran buffer_off5 trig v(en) val=$&middle fall=5 targ v(en) val=$&middle rise=6
let buffer_off1_ns = 1e9*buffer_off1
let buffer_off5_ns = 1e9*buffer_off5
echo "buffer_off1_ns = $&buffer_off1_ns"
echo "buffer_off5_ns = $&buffer_off5_ns"
linearize v(en) v(rfout)
wrdata wake100.dat v(en) v(rfout)

* low range, both DC blocks
alterparam low_range=1
alterparam cblock=47p
alterparam buffer=0
reset
tran 80p 2201n 0 80p
meas tran idd_low_avg avg i(vdd) from=2151n to=2201n
let p_low_mw = -1000*idd_low_avg*v(vdd)[0]
echo "p_low_mw = $&p_low_mw"
linearize v(en) v(rfout)
wrdata wake47_low.dat v(en) v(rfout)

alterparam cblock=100p
alterparam buffer=1
reset
tran 80p 2201n 0 80p
linearize v(en) v(rfout)
wrdata wake100_low.dat v(en) v(rfout)
.endc
.end
