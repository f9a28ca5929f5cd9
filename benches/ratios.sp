* watcg ratios: noise-cancelling ratio as designed and as the circuit sets it at 600 MHz
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100
vsource emf 0 dc 0 ac 1
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* test currents across M1, R_B, R1 and RL, each off until its own run
itest xlna.xcore.n1 rfin dc 0 ac 0
irb rfin 0 dc 0 ac 0
ir1 vdd xlna.xcore.n1 dc 0 ac 0
irl vdd rfout dc 0 ac 0

* circuit temperature in kelvin, for the resistor noise
Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
set tcircuit = $&v(tkelvin)

* design ratio R1 / (Rs || R_B) from the DC drops
let i1 = @m.xlna.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]
let i3 = @m.xlna.xcore.xcombiner.xm3.msky130_fd_pr__nfet_01v8[id]
let i4 = @m.xlna.xcore.xcancel.xm4.msky130_fd_pr__nfet_01v8[id]
let r1 = (v(vdd) - v(xlna.xcore.n1)) / i1
let rb = v(rfin) / i1
let rl = (v(vdd) - v(rfout)) / (i3 + i4)
let ratio_design = r1 / (50 * rb / (50 + rb))
echo "ratio_design = $&ratio_design"
set r1 = $&r1
set rb = $&rb
set rl = $&rl

let gm3 = @m.xlna.xcore.xcombiner.xm3.msky130_fd_pr__nfet_01v8[gm]
let gm4 = @m.xlna.xcore.xcancel.xm4.msky130_fd_pr__nfet_01v8[gm]
let gm_ratio = gm4 / gm3
echo "gm_ratio = $&gm_ratio"
set gm3 = $&gm3
set gm4 = $&gm4

* output noise at 600 MHz and the shares of M1, M3 and M4
noise v(xload.mix) vsource lin 3 599e6 601e6 1
setplot noise1
let total = onoise_spectrum[1]^2
set total = $&total
setplot noise2
let m1_share_pct = 100 * (onoise_total.m.xlna.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8 / onoise_total)^2
let m3_share_pct = 100 * (onoise_total.m.xlna.xcore.xcombiner.xm3.msky130_fd_pr__nfet_01v8 / onoise_total)^2
let m4_share_pct = 100 * (onoise_total.m.xlna.xcore.xcancel.xm4.msky130_fd_pr__nfet_01v8 / onoise_total)^2
echo "m1_share_pct = $&m1_share_pct"
echo "m3_share_pct = $&m3_share_pct"
echo "m4_share_pct = $&m4_share_pct"

* Current across M1 (drain to source) with the source off. The null ratio
* v(n1)/v(rfin) includes R_B and the output conductance of M1 exactly. The
* coupling dividers are read in the same run, where nc is nearly still, because
* with the signal on Cgd4 feeds the swing of nc back onto g4.
alter vsource acmag = 0
alter itest acmag = 1
ac lin 1 600e6 600e6
let null = v(xlna.xcore.n1) / v(rfin)
let ratio_null = mag(null)
let null_phase_deg = 180 / pi * ph(-null)
let divider4 = mag(v(xlna.xcore.g4) / v(rfin))
let divider3 = mag(v(xlna.xcore.g3) / v(xlna.xcore.n1))
let ratio_effective = $gm4 * divider4 / ($gm3 * divider3)
echo "ratio_effective = $&ratio_effective"
echo "ratio_null = $&ratio_null"
echo "null_phase_deg = $&null_phase_deg"
alter itest acmag = 0

* transfer of each resistor noise current to the output
alter irb acmag = 1
ac lin 1 600e6 600e6
let zrb = mag(v(xload.mix))
set zrb = $&zrb
alter irb acmag = 0
alter ir1 acmag = 1
ac lin 1 600e6 600e6
let zr1 = mag(v(xload.mix))
set zr1 = $&zr1
alter ir1 acmag = 0
alter irl acmag = 1
ac lin 1 600e6 600e6
let zrl = mag(v(xload.mix))
set zrl = $&zrl
alter irl acmag = 0

* resistor shares, thermal noise 4kT/R through each transfer
let kt4 = 4 * 1.380649e-23 * $tcircuit
let rb_share_pct = 100 * kt4 / $rb * $zrb^2 / $total
let r1_share_pct = 100 * kt4 / $r1 * $zr1^2 / $total
let rl_share_pct = 100 * kt4 / $rl * $zrl^2 / $total
echo "rb_share_pct = $&rb_share_pct"
echo "r1_share_pct = $&r1_share_pct"
echo "rl_share_pct = $&rl_share_pct"
.endc
.end
