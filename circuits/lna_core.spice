* watcg LNA core, the drawn part

.subckt lna_core vdd vss en low_gain rfin rfout vbn3 vbn4 vcg vcasc enable
xcg vdd vss rfin n1 vcg lna_cg
xcancel vss rfin g4 nc vbn4 lna_cancel
xcombiner vdd vss low_gain n1 g3 nc rfout vbn3 vcasc lna_combiner
xenable vdd vss en vbn3 g3 vbn4 g4 nc enable lna_enable
xdecap vdd vss lna_decap
.ends
