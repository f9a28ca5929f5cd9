* watcg density: current per um of width in the poly resistors, schematic only
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 20n 0 21n {vdd})
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

* The copy resistors carry their peak at the start of the precharge pulse,
* when the gates are still at vss, so they are read in a transient from the
* off state. Resistor currents come from the body element of the kit's
* subcircuit (x0.rbody), which the extracted core does not have.
.control
save @r.xlna.xcore.xcombiner.xrl1.x0.rbody[i] @r.xlna.xcore.xcg.xr1a.x0.rbody[i]
+ @r.xlna.xcore.xcg.xrb1.x0.rbody[i] @r.xlna.xcore.xenable.xrc3.x0.rbody[i]
+ @r.xlna.xcore.xenable.xrc4.x0.rbody[i] @r.xlna.xcore.xenable.xrd.x0.rbody[i]
+ @r.xlna.xbias.xrref1.x0.rbody[i] @r.xlna.xbias.xrcg1.x0.rbody[i] @r.xlna.xbias.xrcs1.x0.rbody[i]
tran 50p 300n 0 50p

* one stripe of each array, at the end of the run
let rl = abs(@r.xlna.xcore.xcombiner.xrl1.x0.rbody[i])
let r1 = abs(@r.xlna.xcore.xcg.xr1a.x0.rbody[i])
let rb = abs(@r.xlna.xcore.xcg.xrb1.x0.rbody[i])
let rref = abs(@r.xlna.xbias.xrref1.x0.rbody[i])
let rcg = abs(@r.xlna.xbias.xrcg1.x0.rbody[i])
let rcs = abs(@r.xlna.xbias.xrcs1.x0.rbody[i])
let last = length(rl) - 1
let rl_ua_per_um = 1e6*rl[last]/5.73
let r1_ua_per_um = 1e6*r1[last]/5.73
let rb_ua_per_um = 1e6*rb[last]/5.73
let bias_ua_per_um = 1e6*max(max(rref[last], rcg[last]), rcs[last])/5.73

* copy resistors and the pulse delay, peak over the run
let rc3_ua_per_um = 1e6*vecmax(abs(@r.xlna.xcore.xenable.xrc3.x0.rbody[i]))/2.85
let rc4_ua_per_um = 1e6*vecmax(abs(@r.xlna.xcore.xenable.xrc4.x0.rbody[i]))/1.41
let rd_ua_per_um = 1e6*vecmax(abs(@r.xlna.xcore.xenable.xrd.x0.rbody[i]))/0.35

echo "rl_ua_per_um = $&rl_ua_per_um"
echo "r1_ua_per_um = $&r1_ua_per_um"
echo "rb_ua_per_um = $&rb_ua_per_um"
echo "bias_ua_per_um = $&bias_ua_per_um"
echo "rc3_ua_per_um = $&rc3_ua_per_um"
echo "rc4_ua_per_um = $&rc4_ua_per_um"
echo "rd_ua_per_um = $&rd_ua_per_um"
let worst = max(max(max(rl_ua_per_um, r1_ua_per_um), max(rb_ua_per_um, bias_ua_per_um)), max(max(rc3_ua_per_um, rc4_ua_per_um), rd_ua_per_um))
echo "worst_ua_per_um = $&worst"

* 100 uA per um of width is the density that the kit's documentation prefers
if worst > 100
  echo "a resistor carries more than 100 uA per um of width"
  quit 1
end
.endc
.end
