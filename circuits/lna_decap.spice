* watcg supply decap

.subckt lna_decap vdd vss

* damping, about 1 ohm against the 2.6 ohm of 300 pF with two 1 nH bond wires
XRdamp vdd top sky130_fd_pr__res_generic_po w=80 l=1.65

* 300 pF of thin-oxide gate in inversion, four times the MIM density
XMdec1 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec2 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec3 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec4 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec5 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec6 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec7 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec8 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec9 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec10 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec11 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec12 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMdec13 vss top vss vss sky130_fd_pr__nfet_01v8 L=10 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

.ends
