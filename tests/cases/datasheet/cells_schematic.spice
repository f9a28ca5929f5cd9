* The cells of bench ratios
* lna_core
.subckt lna_core vdd vss en rfin rfout vbn3 vbn4 vcg vcasc
.ends
* lna_bias
.subckt lna_bias vdd vss en vbn3 vbn4 vcg vcasc
.ends
