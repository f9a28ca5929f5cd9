* watcg reenable: settling after one re-enable after an off time toff
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

.options klu rshunt=1e12

* toff is 50% to 50% at en, and has no default, so every run must set it
.param cblock=47p low_range=0 buffer=0
vdd vdd 0 {vdd}

* en rises at 20.5 ns and falls at 270.5 ns. From the 1 ns ramp an off time
* under 1 ns is a runt that turns back before it reaches vss. The buffer's
* input pulse has 100 ps edges, and the buffer swallows a 0.1 ns pulse, so
* toff must be 0.2 ns or more there.
vramp ramp 0 pwl(0 0 20n 0 21n {vdd} 270n {vdd}
+ {270n+min(1n,0.5n+toff/2)} {vdd*max(0,0.5-toff/2n)}
+ {270n+min(1n,0.5n+toff/2)+max(1p,toff-1n)} {vdd*max(0,0.5-toff/2n)}
+ {270n+2*min(1n,0.5n+toff/2)+max(1p,toff-1n)} {vdd})
Rramp ramp en {buffer ? 1e12 : 100}
vbufin bufin 0 pwl(0 0 20.45n 0 20.55n {vdd} 270.45n {vdd} 270.55n 0
+ {270.45n+toff} 0 {270.55n+toff} {vdd})
xbuffer bufin 0 0 vdd vdd bufout sky130_fd_sc_hd__buf_2
Rbuffer bufout en {buffer ? 1 : 1e12}

vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100

* -30 dBm available
vsource emf 0 sin(0 20m 600e6)
xinput emf rfin 0 fixture_input cblock={cblock}
xlna vdd 0 en low_gain rfin rfout lna
xload rfout 0 fixture_load

.control
save v(en) v(rfout) v(vdd) v(xlna.enable)
tran 80p 601n 0 80p
let middle = v(vdd)[0]/2
meas tran off trig v(en) val=$&middle fall=1 targ v(en) val=$&middle rise=2
let off_ns = 1e9*off
echo "off_ns = $&off_ns"

* seconds that the core and the bias block were off. This measure fails
* where the LNA ignored the low pulse and stayed on.
meas tran enable_off trig v(xlna.enable) val=$&middle fall=1 targ v(xlna.enable) val=$&middle rise=2
linearize v(en) v(rfout)
wrdata reenable.dat v(en) v(rfout)
.endc
.end
