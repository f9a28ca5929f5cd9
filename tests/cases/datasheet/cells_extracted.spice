* The cells of bench ac
* lna_core, extracted by Magic
.subckt lna_core vdd vss en rfin rfout vbn3 vbn4 vcg vcasc
X0 rfout g5 nc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
* lna_bias
.subckt lna_bias vdd vss en vbn3 vbn4 vcg vcasc
.ends
