* watcg supply decap

.subckt lna_decap vdd vss

* damping, about 1 ohm against the 2.6 ohm of 300 pF with two 1 nH bond wires
XRdamp vdd top sky130_fd_pr__res_generic_po w=80 l=1.65

* 300 pF of thin-oxide gate in inversion, four times the MIM density
XMdec1 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1
XMdec2 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1
XMdec3 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1
XMdec4 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1
XMdec5 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1
XMdec6 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=650 nf=26 ad=94.25 as=101.5 pd=657.5 ps=708.1

.ends
