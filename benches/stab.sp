* watcg stab: Edwards-Sinsky mu from the pad node to the loaded output, bond wires on the rails
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

.param lrail=1n
vdd vdd 0 {vdd}
xsupply vdd 0 vddchip vsschip fixture_supply lrail={lrail}
ven enx 0 {vdd}
Ren enx en 100

* Port 1 and the enable driver see board ground, because the source is off
* chip. Port 2 and the mixer load are on chip vss, because the mixer sits on
* the same die and ground. With port 2 on board ground instead the output
* return would run through the vss bond wire, which no on-chip mixer does.
* 10 nF port blocks keep the DC point and are transparent from 10 MHz up.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock1 port1 rfin 10n
Cpad rfin vsschip 150f
xlna vddchip vsschip en rfin rfout lna
xload rfout vsschip fixture_load
Cblock2 rfout port2 10n
vport2 port2 vsschip dc 0 ac 0 portnum 2 z0 50

* up to 100 GHz, well past the frequency where the devices stop giving power gain
.control
sp dec 100 1e7 1e11
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = real((1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1)))

* least mu and its frequency
let count = length(mu)
let index = 0
let least = 0
while index < count
  if mu[index] < mu[least]
    let least = index
  end
  let index = index + 1
end
let mu_min = mu[least]
let mu_min_freq_hz = real(frequency[least])
echo "mu_min = $&mu_min"
echo "mu_min_freq_hz = $&mu_min_freq_hz"
.endc
.end
