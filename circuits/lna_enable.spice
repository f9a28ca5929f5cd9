* watcg enable, precharge pulse and power-down

.subckt lna_enable vdd vss en vbn3 g3 vbn4 g4 nc enable

* enable latch, enable = en and (enable or ready)
* The core and the bias block follow enable, not en. It falls with en and
* rises again only once the off-time timer has run out, so a short low pulse
* on en becomes a whole off time, with Cd empty, the bias nets at vss and the
* start-up kick armed before the re-enable.
XPl1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enb drives XNr and the power-down pulls
XNl1 enb en latch_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2 latch_n enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl3 latch_n ready vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPl2 enb enable latch_p latch_p sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on its source, since its source is not vdd
XPl3 latch_p ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb2 enable enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2 enable enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off-time timer, enable stays low for 5 to 11 ns over the corners on the
* schematic and 8.5 to 17 ns in the drawn core, whose channel loads the
* timer. The bias block needs at most 1.6 ns to pull vcg under its kick
* threshold, and XNr at most 0.7 ns to empty the delay.
XPt timer enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRt timer ready vss sky130_fd_pr__res_high_po_0p35 l=40
XCt ready vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNt ready enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse delay, 145 kohm and 1 pF give about 100 ns to the inverter threshold
XRd enable delay vss sky130_fd_pr__res_high_po_0p35 l=155
XCd delay vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XNr delay enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ empties Cd well inside the minimum off time
XNd delay_b delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd delay_b delay vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge pulse, pc = enable and not delay
XNn1 pc_b enable nand vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNn2 nand delay_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPn1 pc_b enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPn2 pc_b delay_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNp pc pc_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPp pc pc_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A switch across R_g has no gate drive at ss_cold, because g3 and g4 sit
* near 0.9 V. Instead each gate is forced during the pulse by a diode-connected
* copy of its bias diode, fed from vdd and returned to vss through
* rail-side switches. Both copy resistors are sized for at most 100 uA/um at
* the inrush, when the pulse starts with the gates at vss.

* vbn3 copy, 60 uA into 2 um beside the vbn3 diode. It drives the far end of
* R_g3, so g3 follows in R_g3 C_c3 = 20 ns. On g3 itself the wide resistor
* cost 0.08 dB of noise figure, because its far end hangs on g3 through its
* own capacitance once the switch opens.
XPs3 top3 pc_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRc3 top3 vbn3 vss sky130_fd_pr__res_high_po_2p85 l=127.74 $ 14.7 kohm, 126 uA peak at ff_hot
XMd3 vbn3 vbn3 foot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs3 foot3 pc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* g4 copy, 62 uA into 9.5 um, within 5 mV of vbn4 at typical. C_c4 is too
* large to charge through R_g4, so this copy drives g4 directly.
XPs4 top4 pc_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRc4 top4 g4 vss sky130_fd_pr__res_high_po_1p41 l=69.17 $ 16.2 kohm, 137 uA peak at ff_hot, narrow to keep its capacitance off g4
XMd4 g4 g4 foot4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=9.5 nf=2 ad=1.38 as=2.76 pd=10.08 ps=20.16
XNs4 foot4 pc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pulls, M3 and M4 off while en is low
XNo3 g3 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo4 g4 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holds for the nets that float while en is low
XNf3 foot3 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf4 foot4 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNc nc enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, because every fF on nc costs noise figure

.ends
