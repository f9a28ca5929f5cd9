watcg bias start-up under slow and fast supply ramps
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice
.param tramp=1n

* Both ramps take their steps from the truncation error, with trtol cut from
* 7 to 0.25, so that the kick and the overshoot get short steps and the flat
* hold after them long ones. KLU is set here and not for every bench,
* because it breaks .noise.
.options klu trtol=0.25

* supply and enable, en follows vdd
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ven en vdd 0

* LNA between the bench source and the mixer load, high range
vsource emf 0 0
xinput emf rfin 0 fixture_input
xlna vdd 0 en 0 rfin rfout lna
xload rfout 0 fixture_load

* The reference current is read as the voltage across the beta multiplier
* resistor, relative to its operating-point value.
.control
* operating point with the full supply
op
let vref_op = v(xlna.xbias.nref)
let vref_mv = vref_op*1e3
let op_working = vref_mv gt 10
let vcg_op = v(xlna.vcg)
let vbn3_op = v(xlna.vbn3)
let vbn4_op = v(xlna.vbn4)
let vcasc_op = v(xlna.vcasc)
let idd_ua = -i(vdd)*1e6
echo "vref_mv = $&vref_mv"
echo "op_working = $&op_working"
echo "vcg = $&vcg_op"
echo "vbn3 = $&vbn3_op"
echo "vbn4 = $&vbn4_op"
echo "vcasc = $&vcasc_op"
echo "idd_op_ua = $&idd_ua"
set vref_op = $&vref_op

* slow ramp, 0 to vdd in 100 us
alterparam tramp = 100u
reset
tran 20n 120u 0 200n
meas tran vref_slow avg v(xlna.xbias.nref) from=115u to=120u
let slow_pct = 100*vref_slow/$vref_op
echo "slow_pct = $&slow_pct"
linearize v(vdd) v(xlna.xbias.nref)
wrdata startup_slow.dat v(vdd) v(xlna.xbias.nref)

* fast ramp, 0 to vdd in 1 ns, written out every 100 ps
alterparam tramp = 1n
reset
tran 100p 2u 0 1n
meas tran vref_fast avg v(xlna.xbias.nref) from=1.9u to=2u
let fast_pct = 100*vref_fast/$vref_op
echo "fast_pct = $&fast_pct"
linearize v(vdd) v(xlna.xbias.nref)
wrdata startup_fast.dat v(vdd) v(xlna.xbias.nref)
.endc
.end
