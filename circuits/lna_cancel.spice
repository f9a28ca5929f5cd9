* watcg noise-cancelling transconductor

.subckt lna_cancel vss rfin g4 nc vbn4

* C_c4 21.8 pF, 94% of rfin at the gate
* cap_mim_m3_2 stacked on each cap_mim_m3_1
* g4 on the shared metal4, off the substrate
XCc4aa g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4ab g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4ac g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4ad g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4ae g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4af g4 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4ba rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCc4bb rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCc4bc rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCc4bd rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCc4be rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCc4bf rfin g4 sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* R_g4 1.9 kohm, 42 ns with C_c4. Its noise at the gate falls as 1/(R C^2),
* so the larger C_c4 lets R_g4 shrink and still halve its share at 300 MHz.
XRg4 vbn4 g4 vss sky130_fd_pr__res_high_po_0p35 l=1.0

* M4 880 um for a high gm/Id, because its gamma near 1.7 dominates the noise
* figure. Wider still costs S11 at 1 GHz, since Cgs4 loads rfin through C_c4.
XM4 nc g4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=880 nf=176 ad=127.6 as=129 pd=931 ps=941.6

.ends
