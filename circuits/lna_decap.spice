* watcg supply decap

.subckt lna_decap vdd vss

* damping, about 1 ohm against the 2.6 ohm of 300 pF with two 1 nH bond wires
XRdamp vdd top sky130_fd_pr__res_generic_po w=80 l=1.65

* 300 pF of thin-oxide gate in inversion, four times the MIM density. 27 um
* fingers are the widest that keep every point of diffusion within 15 um of
* the tap ring (LU.2), and fewer fingers keep the extracted netlist short.
XMdec1 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54
XMdec2 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54
XMdec3 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54
XMdec4 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54
XMdec5 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54
XMdec6 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=648 nf=24 ad=93.96 as=101.79 pd=654.96 ps=709.54

.ends
