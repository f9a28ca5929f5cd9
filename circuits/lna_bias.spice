* watcg constant-gm bias

.subckt lna_bias vdd vss en low_gain vbn3 vbn4 vcg vcasc

* enable buffer
xinvp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, pfet doubled
xinvn1 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xinvp2 enp enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, pfet doubled
xinvn2 enp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* beta multiplier
* Iref is about 12.5 uA per branch at tt. gm of xnref1 follows 1/R of the high_po
* stripes below. Every bias current follows Iref, and at ss_hot the noise figure
* moves by about 0.03 dB per 1% of it, so the threshold mismatch of these
* devices sets most of the noise figure's spread. K = 16 instead of 4 raises the
* drop across R from 98 to 160 mV at tt, so each mV of mismatch moves Iref
* less. Four times larger devices at L = 4 um were tried first. Their gate
* capacitance on pref kept the bias off in the function bench, and with a
* stronger start-up pull it still settled about 100 ns later at ss_cold.
xpref1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ 32 um2 for matching
xpref2 nbias pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ 1:1 with xpref1
xnref1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, W/L of 2, 8 um2 for matching
xnref2 pref nbias nref vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=32 ad=9.28 as=9.86 pd=73.3 ps=77.9 $ K=16
xrref1 nref rref1 vss sky130_fd_pr__res_high_po_5p73 l=55.5 $ 4 x 3.2 k sets Iref
xrref2 rref1 rref2 vss sky130_fd_pr__res_high_po_5p73 l=55.5
xrref3 rref2 rref3 vss sky130_fd_pr__res_high_po_5p73 l=55.5
xrref4 rref3 vss vss sky130_fd_pr__res_high_po_5p73 l=55.5

* mirror gate driver
* The output mirror gates hang on their own diode at 4 x Iref, so the reference
* sees no big gate load and pbias recovers in a few ns after the start-up kick.
* Eight fingers at 4 x Iref rather than four at 2 x Iref lower the spread that
* its own mismatch adds.
xndrv pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ 4 x xnref1
xpdrv pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ 8 fingers, Iref/2 per finger

* output mirrors, Iref/2 (6.2 uA at tt) per finger
* Retune the output currents here by the finger count (nf, with W = 4*nf).
xpcg vcg pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=88 nf=22 ad=12.8 as=13.9 pd=94.4 ps=103 $ 140 uA, the M1 replica
xpbn3 vbn3 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.4 $ 122 uA into the vbn3 diode
xpbn4 vbn4 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.4 $ 122 uA into the vbn4 diode
xpcasc vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.4 $ 125 uA into the vcasc stack

* vcg replica of M1
* Five of the 40 M1 fingers on 8 x R_B, so M1 runs at 8 x the replica current.
* The 1/8 scale (not 1/16) is needed to settle the vcg decap in 30 ns.
xncg vcg vcg scg vss sky130_fd_pr__nfet_01v8 L=0.25 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 5 x 5 um M1 fingers, L as M1
xrcg1 scg rcg1 vss sky130_fd_pr__res_high_po_5p73 l=18.7 $ 3 x 1120 ohm = 8 x R_B, head share close to R_B
xrcg2 rcg1 rcg2 vss sky130_fd_pr__res_high_po_5p73 l=18.7
xrcg3 rcg2 vss vss sky130_fd_pr__res_high_po_5p73 l=18.7

* vbn3, vbn4 diodes
* Each diode is made of its partner's fingers, 4 um for M3 and 5 um for M4 at
* L = 0.15 um, so that it follows M3 and M4 over the corners. The mirrors give
* 0.76 mA in M3 and 4.1 mA in M4 at tt, where the diodes sit at Vds = Vgs and
* M3/M4 at 0.45 V. M3 runs past the null of M1's noise, because the signal it
* adds is worth more than the little of M1's noise left uncancelled. M4 takes
* what the power limit leaves.
xnbn3 vbn3 vbn3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one M3 finger, 122 uA
xnbn4 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ four M4 fingers, 122 uA

* vcasc replica of M5
* The resistor sits under the diode, so vcasc carries M5's body effect at nc = 0.45 V.
* The diode is one of M5's 5 um fingers at about M5's current density.
xncasc vcasc vcasc scasc vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one M5 finger, 125 uA
xrcs1 scasc rcs1 vss sky130_fd_pr__res_high_po_5p73 l=30.7 $ 2 x 1.8 k, 0.45 V at 125 uA
xrcs2 rcs1 vss vss sky130_fd_pr__res_high_po_5p73 l=30.7

* low-range replica
* In the low range M5 and M5b share the current at 1/4.7 of M5's density.
* Four M5b fingers (M5b is 3.7 times M5) are switched in beside the diode,
* so vcasc falls by the same Vgs and nc stays close to where it was. Without
* them nc rose by 0.1 to 0.14 V, M4's gm grew by up to 18% and the step
* shrank by up to 1.5 dB at ff_hot_low.
xncascl casclow vcasc scasc vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ four M5b fingers
xpcascl casclow low_gain_b vcasc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 V of Vds to spare at ss_cold
xinvp3 low_gain_b low_gain vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, pfet doubled
xinvn3 low_gain_b low_gain vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* start-up
* The kick is on while vcg is below about 0.6 V, so it is set by DC levels and
* works for any supply ramp. Once vcg is up every gate input sits at a rail.
* vcglow is pulled up while en is low, because its own pull-up is too weak to
* re-arm the kick after a short off time.
* The sense pull-up comes straight from vdd. Fed through a source follower, it
* left vcglow near 0.7 V at ss_cold after a 1 ns supply ramp, under the NAND's
* threshold, and the drawn bias stayed off. Once vcg is up the pfet sits
* below its threshold and the strong nfet holds vcglow at vss.
xsensep vcglow vcg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xsensen vcglow vcg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trip near Vth
xsenser vcglow enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arms the kick while en is low
xnandp1 kickb vcglow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xnandp2 kickb enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xnandn1 kickb vcglow nand vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, doubled
xnandn2 nand enp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, doubled
xkickp kick kickb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xkickn kick kickb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xstartr pref kick vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gentle push on the reference
xstartm pbias kick vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hard pull, charges vcg in about 3 ns
xstartn nbias kickb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 0.4 pF of the long reference gates

* power-down
xoffpr pref enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small node
xoffpb pbias enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror row
xoffnb nbias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small node
xoffcg vcg enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the vcg decap in 2 ns, so a short off still re-arms the kick
xoffb3 vbn3 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
xoffb4 vbn4 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
xoffcs vcasc enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 pF decap and its filter

.ends lna_bias
