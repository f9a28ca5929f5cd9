* watcg noise-cancelling transconductor

.subckt lna_cancel vss rfin g4 nc vbn4

* C_c4 21.8 pF, twelve 30 um units with their bottom plates on g4. About
* 94% of rfin reaches the gate, and the M4 noise term grows as the square of
* that loss, so the extra area pays for itself.
XCc4a rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4b rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4c rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4d rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4e rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4f rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4g rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4h rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4i rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4j rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4k rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4l rfin g4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* R_g4 1.9 kohm, 42 ns with C_c4. Its noise at the gate falls as 1/(R C^2),
* so the larger C_c4 lets R_g4 shrink and still halve its share at 300 MHz.
XRg4 vbn4 g4 vss sky130_fd_pr__res_high_po_0p35 l=1.0

* M4 880 um for a high gm/Id, because its gamma near 1.7 dominates the noise
* figure. Wider still costs S11 at 1 GHz, since Cgs4 loads rfin through C_c4.
XM4 nc g4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=880 nf=176 ad=127.6 as=129 pd=931 ps=941.6

.ends
