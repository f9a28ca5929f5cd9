* watcg stab: Edwards-Sinsky mu from the pad node to the loaded output, bond wires on the rails
.include benches/fixture.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

.param lrail=1n
vdd vdd 0 {vdd}
xsupply vdd 0 vddchip vsschip fixture_supply lrail={lrail}
ven enx 0 {vdd}
Ren enx en 100

* gain range, 0 for the high range and 1 for the low range
.param low_range=0
vrange rangex 0 {low_range*vdd}
Rrange rangex low_gain 100

* Port 1 and the enable driver see board ground, because the source is off
* chip. Port 2 and the mixer load are on chip vss, because the mixer sits on
* the same die and ground. With port 2 on board ground instead the output
* return would run through the vss bond wire, which no on-chip mixer does.
* 10 nF port blocks keep the DC point and are transparent from 10 MHz up.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock1 port1 rfin 10n
Cpad rfin vsschip 150f
xlna vddchip vsschip en low_gain rfin rfout lna
xload rfout vsschip fixture_load
Cblock2 rfout port2 10n
vport2 port2 vsschip dc 0 ac 0 portnum 2 z0 50

* up to 100 GHz, well past the frequency where the devices stop giving power
* gain, where mu tends to 1. The row's range is 10 MHz to 10 GHz, so the least
* mu up to 10 GHz is printed as a figure of its own, for each range.
.control
foreach low 0 1
  set range = high
  if $low = 1
    set range = low
    alterparam low_range=1
    reset
  end
  sp dec 100 1e7 1e11
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = real((1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1)))

  * least mu over the whole sweep and up to 10 GHz, with their frequencies
  let count = length(mu)
  let index = 0
  let least = 0
  let inband = 0
  while index < count
    if mu[index] < mu[least]
      let least = index
    end
    if real(frequency[index]) <= 1.0000001e10
      if mu[index] < mu[inband]
        let inband = index
      end
    end
    let index = index + 1
  end
  let mu_least = mu[least]
  let mu_least_freq = real(frequency[least])
  let mu_band = mu[inband]
  let mu_band_freq = real(frequency[inband])
  echo "mu_{$range}_min = $&mu_least"
  echo "mu_{$range}_min_freq_hz = $&mu_least_freq"
  echo "mu_{$range}_inband_min = $&mu_band"
  echo "mu_{$range}_inband_min_freq_hz = $&mu_band_freq"
  set mu_{$range} = "$&mu_least"
  set mu_{$range}_freq = "$&mu_least_freq"
  set band_{$range} = "$&mu_band"
  set band_{$range}_freq = "$&mu_band_freq"
end

* the worse range, over the sweep and up to 10 GHz
if $mu_high < $mu_low
  echo "mu_min = $mu_high"
  echo "mu_min_freq_hz = $mu_high_freq"
else
  echo "mu_min = $mu_low"
  echo "mu_min_freq_hz = $mu_low_freq"
end
if $band_high < $band_low
  echo "mu_inband_min = $band_high"
  echo "mu_inband_min_freq_hz = $band_high_freq"
else
  echo "mu_inband_min = $band_low"
  echo "mu_inband_min_freq_hz = $band_low_freq"
end
.endc
.end
