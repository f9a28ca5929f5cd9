* watcg bias block alone: its outputs settling after en rises

* supply, enable at 20 ns, high range
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 21n {vdd})
vrange low_gain 0 0
xbias vdd 0 en low_gain vbn3 vbn4 vcg vcasc lna_bias

* Loads that the core puts on each output once enabled: the vcg decap and
* M1's gates (2.2 pF at 1 MHz on the extracted core at tt), the vcasc decap
* with the cascode gate filter (5.3 pF), and the gates of M3 and M4. The
* coupling capacitors behind R_g3 and R_g4 are left out, because the core's
* precharge charges them during wake-up.
cvcg vcg 0 2.2p
cvcasc vcasc 0 5.3p
cvbn3 vbn3 0 0.1p
cvbn4 vbn4 0 1.6p

.options klu
.control
save v(vcg) v(vbn3) v(vbn4) v(vcasc) i(vdd)
tran 100p 400n 0 100p
meas tran vcg_v avg v(vcg) from=350n to=400n
meas tran vbn3_v avg v(vbn3) from=350n to=400n
meas tran vbn4_v avg v(vbn4) from=350n to=400n
meas tran vcasc_v avg v(vcasc) from=350n to=400n
meas tran idd_avg avg i(vdd) from=350n to=400n
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"

* Last exit from 10 mV of the final value, from en rising. vcg, vbn3 and
* vbn4 must be ready before the core's precharge pulse ends. vcasc only
* feeds the cascode gates, so its time is printed apart.
let err_vcg = abs(v(vcg) - vcg_v)
let err_vbn3 = abs(v(vbn3) - vbn3_v)
let err_vbn4 = abs(v(vbn4) - vbn4_v)
let err_vcasc = abs(v(vcasc) - vcasc_v)
meas tran t_vcg when err_vcg=10m cross=last
meas tran t_vbn3 when err_vbn3=10m cross=last
meas tran t_vbn4 when err_vbn4=10m cross=last
meas tran t_vcasc when err_vcasc=10m cross=last
let ready_ns = (max(t_vcg, max(t_vbn3, t_vbn4)) - 20n)*1e9
let vcasc_ns = (t_vcasc - 20n)*1e9
echo "ready_ns = $&ready_ns"
echo "vcasc_ns = $&vcasc_ns"
.endc
.end
