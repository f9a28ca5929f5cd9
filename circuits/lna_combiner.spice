* watcg current-summing combiner

.subckt lna_combiner vdd vss low_gain n1 g3 nc rfout vbn3 vcasc

* C_c3 1 pF, M3 gate is only about 40 fF. Top plate on g3, because a fF on
* g3 costs twice the noise figure of one on n1
XCc3 g3 n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* R_g3 20 kohm, 20 ns with C_c3 so a 100 pF DC block still settles
XRg3 vbn3 g3 vss sky130_fd_pr__res_high_po_0p35 l=20.5

* M3 32 um at 0.76 mA, past the null gm3 = gm4 (Rs || R_B) / R1, for more signal
XM3 nc g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* shared cascode, keeps M4 Miller capacitance off rfin
XM5 rfout gate5 nc vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.4 pd=212 ps=222

* low-range cascode, 3.7 times M5 at the same length and gate, so that in
* the low range about 79% of the summed current goes to the dump path. Its
* gate is never switched. The ratio is 3.7 rather than 3 because the high
* range loses some of M4's current into gds4 and gds5 when hot and fast,
* which the low range's wide cascode pair does not, so 3 gave 9.3 to 11.2 dB.
XM5b dump gate5 nc vss sky130_fd_pr__nfet_01v8 L=0.15 W=740 nf=148 ad=107.3 as=112.5 pd=784 ps=821

* vcasc decap and a 2.5 kohm, 4 pF filter to the cascode gates. The mirror
* noise on vcasc would otherwise reach the output through M5. The gate cap is
* large because M5b's channel couples nc to gate5 with about 0.9 pF in the
* high range, and gate5 must stay an AC ground for both cascodes. With 1 pF
* the high-range gain fell by 0.9 dB. More than 4 pF slows wake-up, because
* the vcasc mirror must charge it.
XCvcasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRf5 vcasc gate5 vss sky130_fd_pr__res_high_po_1p41 l=9.8
XCf5 vss gate5 vss vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=24 ad=34.8 as=37.7 pd=254 ps=272 $ 4 pF, see above

* RL 105 ohm, sixteen stripes, 87 uA/um at ff_hot
XRL1 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL2 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL3 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL4 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL5 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL6 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL7 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL8 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL9 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL10 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL11 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL12 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL13 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL14 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL15 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6
XRL16 vdd rfout vss sky130_fd_pr__res_high_po_5p73 l=28.6

* dump switch at vdd, on for the low range, with no dump resistor. M5b's
* drain then sits above rfout, and its extra Vds adds most current where
* gds is largest (fast and hot), which is where the step falls short. A
* dump resistor that levelled the drains left a spread of 1.9 dB over the
* corners against 1.5 dB without it. A wider switch narrows the spread
* further, but in the high range its gate overlap hangs on nc through M5b,
* and at 480 um IM3 rose 3.26 dB per dB at ff_hot, so no intercept could be
* read there.
XPsw dump low_gain_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=48 ad=34.8 as=35.5 pd=254 ps=259

* range input buffer
XNlg low_gain_b low_gain vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPlg low_gain_b low_gain vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
