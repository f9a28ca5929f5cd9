* watcg LNA, core and bias

.subckt lna vdd vss en low_gain rfin rfout
xcore vdd vss en low_gain rfin rfout vbn3 vbn4 vcg vcasc enable lna_core
xbias vdd vss enable low_gain vbn3 vbn4 vcg vcasc lna_bias
.ends
