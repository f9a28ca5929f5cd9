* watcg current-summing combiner

.subckt lna_combiner vdd vss n1 g3 nc rfout vbn3 vcasc

* C_c3 1 pF, M3 gate is only about 40 fF. Top plate on g3, because a fF on
* g3 costs twice the noise figure of one on n1
XCc3 g3 n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* R_g3 20 kohm, 20 ns with C_c3 so a 100 pF DC block still settles
XRg3 vbn3 g3 vss sky130_fd_pr__res_high_po_0p35 l=20.5

* M3 at gm/Id near 10, gm3 = gm4 (Rs || R_B) / R1 for the noise null
XM3 nc g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3

* shared cascode, keeps M4 Miller capacitance off rfin
XM5 rfout gate5 nc vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.4 pd=212 ps=222

* vcasc decap and a 10 kohm, 1 pF filter to the M5 gate. The mirror noise
* on vcasc would otherwise reach the output through M5.
XCvcasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRf5 vcasc gate5 vss sky130_fd_pr__res_high_po_0p35 l=9.7
XCf5 gate5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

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

.ends
