* watcg noise: spot noise figure at 600 MHz and across the band, source at 290 K, both ranges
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

* circuit temperature in kelvin, for moving the source to 290 K
Btemp tkelvin 0 v = temper + 273.15
Rtemp tkelvin 0 1meg

.control
op
set tcircuit = $&v(tkelvin)

* 50 MHz steps, so 0.3, 0.6 and 1.0 GHz are points 0, 6 and 14
noise v(xload.mix) vsource lin 15 0.3e9 1.0e9
setplot noise1

* Rsource is at the circuit temperature, so its own share is replaced by 290 K
let f = 1 + (inoise_spectrum^2 - 4*1.380649e-23*$tcircuit*50) / (4*1.380649e-23*290*50)
let nf = 10*log10(f)
let grid_error = abs(frequency[0] - 0.3e9) + abs(frequency[6] - 0.6e9) + abs(frequency[14] - 1.0e9)
if grid_error > 1
  echo "noise grid misses the band points"
  quit 1
end
let nf_db = nf[6]
let nf_300m_db = nf[0]
let nf_1g_db = nf[14]
echo "nf_db = $&nf_db"
echo "nf_300m_db = $&nf_300m_db"
echo "nf_1g_db = $&nf_1g_db"
wrdata noise_nf.dat nf

* low range, the same grid
alterparam low_range=1
reset
op
noise v(xload.mix) vsource lin 15 0.3e9 1.0e9
setplot noise3
let f = 1 + (inoise_spectrum^2 - 4*1.380649e-23*$tcircuit*50) / (4*1.380649e-23*290*50)
let nf = 10*log10(f)
let grid_error = abs(frequency[0] - 0.3e9) + abs(frequency[6] - 0.6e9) + abs(frequency[14] - 1.0e9)
if grid_error > 1
  echo "noise grid misses the band points"
  quit 1
end
let nf_low_db = nf[6]
let nf_low_300m_db = nf[0]
let nf_low_1g_db = nf[14]
echo "nf_low_db = $&nf_low_db"
echo "nf_low_300m_db = $&nf_low_300m_db"
echo "nf_low_1g_db = $&nf_low_1g_db"
wrdata noise_nf_low.dat nf
.endc
.end
