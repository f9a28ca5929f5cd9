* watcg common-gate input stage

.subckt lna_cg vdd vss rfin n1 vcg

* input device, gm1 = 1/Rs - 1/R_B = 17.6 mS at 1.1 mA. L = 0.25 um because
* at 0.15 um gm1 ro fell to about 8 at 0.5 V of Vds, and the input resistance
* (R1 + ro)/(1 + gm1 ro) rose to 75 ohm when hot
XM1 n1 vcg rfin vss sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* R_B 420 ohm, three stripes, 95 uA/um at ff_hot. Larger would help Rs/R_B
* and (1 + gm1 Z)^2 but leaves M1 under 0.4 V of Vds when hot with low resistors.
XRB1 rfin vss vss sky130_fd_pr__res_high_po_5p73 l=21.2
XRB2 rfin vss vss sky130_fd_pr__res_high_po_5p73 l=21.2
XRB3 rfin vss vss sky130_fd_pr__res_high_po_5p73 l=21.2

* R1 520 ohm, three stripes, the largest that keeps M1 Vds >= 0.4 V when hot
* with low resistors
XR1a vdd n1 vss sky130_fd_pr__res_high_po_5p73 l=26.8
XR1b vdd n1 vss sky130_fd_pr__res_high_po_5p73 l=26.8
XR1c vdd n1 vss sky130_fd_pr__res_high_po_5p73 l=26.8

* vcg decap, 1.8 pF against about 0.3 pF of Cgs
XCvcg vcg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
