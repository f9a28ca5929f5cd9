* watcg devices: thermal noise of a lone poly resistor and gamma of a lone M4

* R_B stripe from a noiseless current source, read as a voltage
XRlone rnode 0 0 sky130_fd_pr__res_high_po_5p73 l=17.45
Ilone 0 rnode dc 0 ac 1

* M4 with its gate at the DC level of vbn4 from the real bias, copied into
* vgate after the operating point so that the bias noise stays out, and its
* drain current read through a zero-volt source
vdd vdd 0 {vdd}
xbias vdd 0 vdd 0 vbn3 vbn4 vcg vcasc lna_bias
Cvcg vcg 0 2p
Cvcasc vcasc 0 1p
XM4lone drain gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=660 nf=132 ad=95.7 as=97.1 pd=698 ps=709
vgate gate 0 dc 0.7 ac 1
* drain at nc, near a quarter of the supply
vdrain supply 0 {vdd/4}
vsense supply drain 0
Hsense sense 0 vsense 1

Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
let vbn4_dc = v(vbn4)
alter vgate dc = vbn4_dc
op
set tcircuit = $&v(tkelvin)
let gm4 = @m.xm4lone.msky130_fd_pr__nfet_01v8[gm]
let id4 = @m.xm4lone.msky130_fd_pr__nfet_01v8[id]
set gm4 = $&gm4
let id4_ma = 1000*id4
echo "m4_id_ma = $&id4_ma"

* resistor: noise over 4kTR, must be 1 for a thermal noise source
ac lin 1 600e6 600e6
let rac = mag(v(rnode))
set rac = $&rac
echo "r_ohm = $rac"
noise v(rnode) Ilone lin 1 600e6 600e6
let r_noise_ratio = onoise_spectrum^2 / (4*1.380649e-23*$tcircuit*$rac)
echo "r_noise_ratio = $&r_noise_ratio"

* M4: drain noise over 4kT gm at 600 MHz, flicker included
noise v(sense) vgate lin 1 600e6 600e6
let m4_gamma = onoise_spectrum^2 / (4*1.380649e-23*$tcircuit*$gm4)
echo "m4_gamma = $&m4_gamma"
.endc
.end
