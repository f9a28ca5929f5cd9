Design failures
===============

Each entry is a case where a first cut missed a limit or a budget, with its
cause, what was changed and the figure that followed. Figures come from
``signoff sim signoff/lna.toml BENCH`` on the schematic at the corner named,
unless the entry names another run. The figures of the current design are
in the README and come from ``signoff run signoff/lna.toml``.

Noise figure
------------

The plan budgeted NF with a channel-noise gamma of 1. A lone M4 in
``.noise`` shows that the kit's model gives this device about 1.7 at 600
MHz, flicker included (``signoff sim signoff/lna.toml devices``, figure
``m4_gamma``, 1.72 at tt and 1.66 to 1.80 at the other corners). The same
bench shows that a lone res_high_po stripe makes exactly the thermal noise
of its resistance (``r_noise_ratio`` 0.9998 to 0.9999 at every corner), so
the poly resistors are counted right. M4 then gives 0.8 to 0.9 of F - 1,
and at 85 C every device term is 1.2 times larger against a source held at
290 K. The attempts, in order:

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Change
     - Noise figure
     - Run
   * - First cut, M4 220 um, bias from ideal sources
     - 5.14 dB at tt
     - hand run at tt, ideal bias
   * - 1: M4 440 um (88 fingers) at the same 4 mA, C_c4 5.5 pF
     - 4.70 dB at tt
     - hand run at tt, ideal bias
   * - 2: M4 660 um, C_c4 8 pF (L of 0.18 um was tried too and gave 4.73 dB)
     - 4.52 dB at tt
     - hand run at tt, ideal bias
   * - With the real bias, M3 24 um, ratio retuned to the design value
     - 5.27 dB at ff_hot_low, 4.27 dB at tt
     - second whole ``signoff run``
   * - 3: R_B 270 to 350 ohm and R1 400 to 520 ohm, as far as M1's Vds
       allows, with M3 and M4 retuned
     - 4.75 dB at ff_hot_low
     - ``noise``, all corners
   * - 4: 10 kohm and 1 pF filter between vcasc and the M5 gate, because
       the vcasc mirror noise reached the output through M5
     - 4.64 dB at ff_hot_low
     - ``noise``, all corners
   * - 5: long-channel beta multiplier and mirrors (see Mismatch below)
     - 4.41 dB at ff_hot_low, met at every corner
     - ``noise``, all corners

Noise figure before drawing
---------------------------

The landed circuit met the noise row with 4.38 dB at ff_hot_low and 4.45 dB at
the ss, 85 C, low-resistor crossing, and the drawn core was estimated to add
0.13 to 0.17 dB of capacitance and 0.1 to 0.3 dB of M4 gate resistance. The
schematic therefore had to reach 4.2 dB at every corner and crossing first.
A breakdown of F - 1 at ss_hot_rlow (the worst crossing) gave M4 0.65, R_B
0.11, R1 0.06, M3 0.05 and RL 0.05 of the total, so M4 was the lever. Every
figure below is the worst spot NF at 600 MHz over the five corners and four
crossings, schematic, from ``signoff sim benches/crossings.toml noise``, and
S11 from ``ac`` in the same configuration. The attempts, in order:

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Change
     - Worst NF, S11
     - Corner
   * - Landed circuit
     - 4.45 dB, -8.90 dB
     - ss_hot_rlow
   * - 1: C_c4 8 to 16.4 pF (nine 30 um units), R_g4 5 to 2.7 kohm, so
       that 95% of rfin reaches the M4 gate instead of 90%
     - 4.32 dB
     - ss_hot_rlow
   * - 2: M4 660 to 880 um with its diode scaled, then 0.35 mA more M4
       current, 11.6 mW at tt
     - 4.24 dB
     - ss_hot_rlow
   * - 3: M1 180 um at 1.0 mA with R_B 450 and R1 494 ohm, for a higher
       gm1/Id. Reverted, because M1's output resistance at L = 0.15 um is
       only about 1 kohm at 0.5 V of Vds, which raised the input resistance
       to 82 ohm at 300 MHz
     - 4.21 dB, -7.78 dB
     - ff_hot_low_rhigh
   * - 4: M4 1100 um and C_c4 21.8 pF. Reverted to 880 um, because Cgs4
       loads rfin through C_c4 and S11 failed at 1 GHz
     - 4.17 dB, -7.35 dB
     - ff_hot_low_rhigh
   * - 5: M1 and its replica at L = 0.25 um (M1 200 um), which brought the
       input resistance back to 51 ohm at 300 MHz, with M4 880 um and C_c4
       21.8 pF
     - 4.30 dB, -9.86 dB
     - ss_hot_rlow
   * - 6: R_B 350 to 420 ohm, which the better output resistance of M1
       allows at 0.41 V of Vds, and RL 90 to 105 ohm in sixteen stripes
     - 4.17 dB, -9.65 dB
     - ss_hot_rlow
   * - 7: M3 24 to 40 um at 0.42 mA, so that M3 and M4 run nearer one
       current density and gm4/gm3 tracks over the corners. Reverted,
       because the spread of gm4/gm3 (10.5 to 15.4) did not narrow
     - 4.21 dB
     - ss_hot_rlow
   * - 8: attempt 6 with R_g4 1.9 kohm (42 ns with 21.8 pF) and the
       damped supply decap
     - 4.18 dB, -9.54 dB
     - ss_hot_rlow

The largest remaining term is the spread of gm4/gm3 against R1/(Rs || R_B).
The design ratio moves with the poly corner (10.0 to 13.7) while gm4/gm3
moves the other way (10.5 to 15.4), so M1 leaves 2.4% of the output noise at
ss_hot_rlow and under 0.2% at tt. A 30-sample mismatch run at ff_hot_low
(``signoff sim signoff/lna.toml noise --corner ff_hot_low --samples 30``, not
a row) gave 3.95 to 4.20 dB, and the same at tt gave 3.35 to 3.70 dB, both
on the schematic before drawing. On the extracted second cut (see "Drawn
core, first cut") the worst crossing is 4.17 dB at ss_hot_rlow (``make
crossings``), and the same mismatch run at ff_hot_low gives 3.98 to 4.22
dB.

Mismatch
--------

The ``nf_mismatch`` row missed with a worst sample of 5.05 dB out of 30,
spread 3.80 to 5.05 dB. A mismatch run of the operating point showed M1
between 0.79 and 1.69 mA and M4 between 1.9 and 6.5 mA, so the whole bias
moved together. The cause was the beta multiplier, whose 0.5 um devices of
1 to 2 um2 turned a few mV of threshold mismatch into a large share of the
0.1 V drop across its resistor. The reference devices went to L = 2 um (8
and 32 um2) and the PMOS mirrors to L = 1 um, which brought the spread of
M1 to 5% and the worst sample to 4.04 dB. Larger vbn3 and vbn4 diodes alone
had changed nothing.

Start-up after the long reference devices
-----------------------------------------

With the long devices every ``wake`` run stayed at 0.1 mW, so the bias
never started, and the fast ramp of ``startup`` failed at ss_cold (0.12%).
The start-up kick ends when vcg passes about 0.6 V, and its hard pull on
the mirror gates raised vcg within 3 ns, before the 0.4 pF on the long
reference gates had charged. We added a PMOS that charges nbias during the
kick. ``startup`` then gives 100% at every corner for both ramps.

M1 headroom
-----------

After the bias change M1 had 0.38 V of Vds at ff_hot_low, under the 0.4 V
that the CG stack is budgeted for. M1 went from 80 to 120 um with a replica
of three fingers at the same 8 to 1 ratio, so it reaches the matching gm
at 1.1 mA instead of 1.25 mA. Vds is now at least 0.50 V at every corner
and S11 improved by 0.5 dB at ff_hot_low.

Precharge switches
------------------

A transmission gate across R_g3 or R_g4 has almost no drive, because both
gates sit near 0.9 V and vdd can be 1.62 V. A hand run of a lone gate at
ss, -40 C and 1.62 V gave 120 kohm for a 4 um NMOS with an 8 um PMOS, and
5.9 kohm even at 20 um each with the PMOS body on its source. Instead each
gate is forced during the pulse by a diode-connected copy of its bias
diode, fed from a resistor and switched at the rails, where the switches
have full gate drive.

Wake-up
-------

The first ``wake`` run at tt settled in 110 ns and showed two faults. The
gain during the pulse was 1 dB high, because the copies sat 15 to 17 mV
above vbn3 and vbn4, and vcasc took 85 to 127 ns to settle, because its 25
uA branch slewed a 1 pF decap. The copy resistors were trimmed to within 4
mV at tt and the vcasc branch went to 80 uA with a 6 kohm resistor, which
gave 50 ns at tt. After the later bias changes the g3 copy sits about 20 mV
above vbn3 at tt. Trimming it back onto vbn3 made wake-up slower (87 ns
instead of 77 ns at tt, 142 instead of 135 ns at ss_hot), so it was left.
The worst corner is ss_hot at 135 ns with the 100 pF DC block.

Wake-up after a short off time
------------------------------

A duty-cycled radio drops ``en`` for tens of ns between bursts, and the
first ``wake`` bench only enabled once from the operating point. The pulse
delay node discharged through its 145 kohm resistor alone, in about 145 ns,
while g3, g4 and the bias nets are pulled to vss within a few ns. After a
short off time the pulse was short or missing, and the gates and the DC
block had to recover through R_g. The bench now re-enables after 20, 100
and 500 ns off, with 300 ns on each time, and judges every edge against the
amplitude at the end of the run. Its first run on the old block gave 245 ns
after 20 ns off and 208 ns after 100 ns off at ss_hot, against 127 ns for
the first enable.

An NMOS on ``enb`` now empties the delay capacitor when ``en`` falls. A
hand run with off times of 1, 2, 3, 5 and 10 ns shows the delay node below
0.1 V after 3 ns and a full pulse after 5 ns at every corner and crossing.
After 1 ns off the pulse is 5 to 57 ns long, or missing at ss_cold,
ss_cold_rlow and ss_hot_rlow, but by then the bias nets have moved little.

The re-enables also exposed a fault in the bias start-up, which the enable
from the operating point hides. The kick of the beta multiplier fires only
while ``vcglow`` is high, and ``vcglow`` recharges through a weak pull-up
after ``vcg`` has fallen. At ss_cold it rises at about 0.4 V per us, so
after 20 ns off the kick came about 2.2 us after ``en`` rose and the LNA
stayed off for the whole on time. A PMOS that pulls ``vcglow`` to vdd while
``en`` is low mended off times of 10 ns and more. After 2 ns off the LNA
was still off 300 ns later at most corners, because ``vcg`` had only fallen
to 0.7 V on its decap. The kick then stopped after 2 ns, and the beta
multiplier took about 200 ns to climb out of the low state that it was
left in. The ``vcg`` power-down switch went from 1 to 4 um, which empties
the decap in about 2 ns, so every re-enable now gets a whole kick. A hand
run of ``wake`` on the schematic with 2, 5 and 10 ns off times then settled
in at most 177 ns at every corner (ss_cold, first enable), and in 117 ns
after 2 ns off.

The table gives the slowest edge of the bench in its first form, with the
enable block mended and the bias block as it was, and with the ``vcglow``
pull-up alone.

.. list-table:: Slowest edge of ``wake`` (``signoff sim ... wake --samples 0``)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Bias block as it is
     - Edge and DC block
     - With the vcglow pull-up
   * - tt
     - 65.0 ns
     - after 20 ns off, 47 pF
     - 51.7 ns
   * - ss_cold
     - no figure
     - LNA off after 20 ns off
     - 81.7 ns
   * - ss_hot
     - 136.7 ns
     - after 20 ns off, 47 pF
     - 118.3 ns
   * - ff_hot_low
     - 93.3 ns
     - after 20 ns off, 47 pF
     - 91.7 ns
   * - ff_hot
     - 28.3 ns
     - after 20 ns off, 100 pF
     - 23.3 ns
   * - ss_cold_rlow
     - no figure
     - LNA off after 20 ns off
     - 93.3 ns
   * - ff_hot_low_rhigh
     - 105.0 ns
     - after 20 ns off, 47 pF
     - 86.7 ns
   * - ss_hot_rlow
     - 98.3 ns
     - after 20 ns off, 100 pF
     - 96.7 ns
   * - ff_cold_high
     - 86.7 ns
     - first enable, 100 pF
     - 86.7 ns

Re-enable after 1 to 3 ns off
-----------------------------

The ``wake`` bench re-enabled after 20, 100 and 500 ns off, and the hand run
with 2, 5 and 10 ns off fell on either side of a narrow window. XNr (2 um)
emptied the 1 pF delay capacitor in one to two ns at the slow corners,
while the power-down switches pulled vcg, vbn3 and vbn4 down in the same
nanoseconds. After 1 to 3 ns off the delay was only partly empty, so the
next precharge pulse ended early with the bias nets already down, and g4 on
C_c4, rfin on the DC block and vcasc crept back through their bias paths
for more than 100 ns.

``wake`` now re-enables after 1.0, 1.5, 2.0, 2.5 and 3.0 ns off in every
run, from the 1 ns ramp in the 47 pF runs and from a kit buffer in the
100 pF runs. On the enable block of cc19beb at ss_cold, with both blocks
extracted, its post stopped at the re-enable after 2.5 ns off of the 47 pF
high-range run, which was within 1 dB only from 248.3 ns after the edge.
Read without the post's hold, the re-enables after 2.0 and 3.0 ns off took
190 to 225 ns. The ``reenable`` bench (one re-enable after ``toff``) swept
0.3 to 3.0 ns in 0.1 ns steps on the schematic of cc19beb, both drives,
47 pF, high range, at the locked corners and the crossings, without its
``enable_off`` measure, whose net that circuit lacks. Its worst re-enables
were:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Enable block
     - ss_cold
     - ss_hot
     - ff, -40 C, 1.98 V, high resistors
   * - cc19beb, XNr 2 um
     - 198.3 ns (1.3 ns off)
     - 166.7 ns (1.3 ns off)
     - 223.3 ns (0.6 to 0.8 ns off)
   * - XNr 8 um
     - 155.0 ns (0.9 ns off)
     - 81.7 ns (1.2 ns off)
     - 168.3 ns (0.4 ns off)
   * - XNr 16 um
     - 166.7 ns (0.8 ns off)
     - 81.7 ns (1.2 ns off)
     - 171.7 ns (0.4 ns off)
   * - enable latch, kept
     - 110.0 ns (1.5 ns off)
     - 111.7 ns (1.2 ns off)
     - 148.3 ns (1.2 ns off)

A wider XNr empties the delay sooner and moves the window to shorter off
times, but does not close it, and 16 um was worse than 8 um at ss_cold.
The re-enables that remain slow are low pulses of 0.4 to 0.9 ns, which
pull vcg part of the way down and leave the beta multiplier half
collapsed without arming its kick. It then climbs back in about 100 ns,
about as long as the precharge pulse lasts, and g4 is left 30 to 40 mV off
when the pulse ends. Where such a window sits moves with the netlist and
the edge of ``en``, so a grid of off times cannot show that it is closed.
Both widths were dropped.

The kept repair stops the race instead of shortening it. A latch in front
of the enable block gives the internal ``enable``, which falls with ``en``
and rises with it again only once an off-time timer (38 kohm and 0.2 pF)
has run out. The bias block now takes its ``en`` from ``enable`` instead of
the pin. A short low pulse on ``en`` therefore becomes a whole off time, in
which XNr (now 8 um) empties the delay within 0.7 ns and the bias block
pulls vcg under its kick threshold within 1.6 ns, so every re-enable gets
a whole pulse and a whole kick. On the schematic ``enable`` stayed low for
5.0 ns (ff_hot) to 10.6 ns (ss_cold) after 1.0 ns off from the kit buffer,
at the nine corners (a copy of ``reenable`` that also saved the inner
nets). After 1.5 ns off from the buffer with both blocks extracted it
stayed low for 8.5 ns at ff_hot to 17.3 ns at ss_cold (``reenable``,
figure ``enable_off``), longer because the timer's nets run along the
channel.

A low pulse too short to flip the latch leaves the LNA on. At ss_cold with
both blocks extracted, ramp pulses of 1.1 and 1.1214 ns left the output
within 1 dB throughout, and at 1.1216, 1.1218, 1.124 and 1.2 ns the
re-enable settled in 136.7, 131.7, 128.3 and 128.3 ns. Right at the
threshold the latch resolves slowly, so ``enable`` stayed low for 29.3 ns
after the 1.1216 ns pulse, and at 1.1214 ns it sat under half the supply
for 7.2 ns without turning the LNA off. Neither settled later than the
first enable at that corner (136.7 ns).

A ``reenable`` sweep of the kept circuit on the schematic over 0.2 to 15
ns off (15 off times), both drives, both DC blocks and both ranges, at the
nine corners, gave at most 155.0 ns, at ff, -40 C, 1.98 V with high
resistors (low range, 47 pF, 1.2 ns off from the ramp), where the first
enable took 143.3 ns. With both blocks extracted, ``wake`` at the locked
corners (``signoff run signoff/lna.toml`` on cfe7595) gave 136.7 ns at
ss_cold for the first enable and at most 133.3 ns for a short re-enable. A
copy of ``wake`` with a 500 ns off edge after the last edge, run at the
locked corners and the crossings, gave at most 176.7 ns at ff, -40 C,
1.98 V with high resistors (low range, 47 pF, after 2.0 ns off), and the
500 ns edge never settled later than the first enable of its run, so the
bench no longer carries it.

The first LVS of the drawn latch failed: XPl2's source is the stack node
between it and XPl3, so its n-well, tied to the source by the drawing
procedure only when the source is the body, floated. XPl2 now has its well
on its source in the schematic and the drawing.

The longer ``wake`` costs continuous integration time, which the README
gives with the clean-clone run.

Nets that float while disabled
------------------------------

A transient that enables for 380 ns and then holds ``en`` low left ``nc``
at 0.27 to 0.59 V, foot3 at 0.29 to 0.47 V and foot4 at 0.15 to 0.30 V
2.6 us after ``en`` fell, over the five corners. top3 and top4 reach vss
through their copy resistors and the pulled-down gates. Each of the three
floating nets now has a 0.42 um NMOS on ``enb`` and stays within 1 mV of
vss in the same run. The one on ``nc`` is a minimum device because every
fF there costs noise figure. With ``nc`` held, M5 sees the whole supply,
and the disabled current at ff_hot went from 0.67 to 0.69 uA.

Copy resistor width
-------------------

The copy resistors were 0.35 um stripes. The pulse starts with the gates at
vss, so the inrush reached 203 uA in the g3 copy and 142 uA in the g4 copy
at ff_hot, about 580 and 410 uA per um of width. A 2.85 um stripe on g3
meets 100 uA/um but cost 0.08 dB of noise figure at tt (``noise``),
because its open far end hangs on g3 through the capacitance of the stripe
once the switch opens. The g3 copy now drives vbn3, the far end of R_g3,
and g3 follows in R_g3 C_c3 = 20 ns. The g4 copy has to drive g4 itself,
because R_g4 C_c4 is about 40 ns. It uses a 1.41 um stripe made 6% longer, with
Md4 narrowed from 10 to 9.5 um to keep the copy within about 2 mV of its
old voltage. At ff_hot_low that costs 0.005 dB of noise figure, against
0.021 dB for a 2.85 um stripe.

The peak currents are highest at ff_hot, also against the four crossings.
The table is from a hand deck on the circuit of that time. The ``density``
bench now reads every resistor at every corner and crossing (``signoff sim
benches/crossings.toml density --schematic``) and gives 44, 95 and 40 uA per
um for the three at ff_hot in the final circuit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Resistor
     - Width
     - Peak current
     - Density
     - Corner
   * - XRc3 (vbn3 copy)
     - 2.85 um
     - 126 uA
     - 44 uA/um
     - ff_hot
   * - XRc4 (g4 copy)
     - 1.41 um
     - 136 uA
     - 97 uA/um
     - ff_hot
   * - XRd (pulse delay)
     - 0.35 um
     - 13.8 uA
     - 40 uA/um
     - ff_hot

With both changes the spot noise figure is 0.002 to 0.005 dB lower and the
gain 0.01 to 0.03 dB higher at every corner than before (``noise`` and
``ac``), because Md3 and its resistor no longer load g3.

Drawn core, first cut
---------------------

Before drawing we estimated the cost of the layout by adding the wiring
loads of a compact core (rfin 60 fF, g4 125 fF plus 216 fF of MIM bottom
plates, n1 40 fF, nc 160 fF, g3 15 fF, rfout 40 fF) and 1 ohm of M4 gate
resistance to a copy of the schematic. That gave 4.31 dB of NF at worst
over the corners (ff_hot_low), 4.43 dB over the crossings and -8.45 dB of
S11 (ss_hot), so the drawn core had about 0.2 dB of NF to spend.

The first cut put every device in one row over a shared metal2 channel.
Its extracted netlist gave 4.39 dB at ss_hot and -8.43 dB of S11, so it
spent more than that. Setting one net's wiring capacitance to vss to zero
in the extracted netlist and rerunning ``noise`` at ss_hot showed where it
went:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net to vss
     - Extracted
     - NF gained
     - S11 gained
   * - g3
     - 46 fF
     - 0.155 dB
     - small
   * - n1
     - 43 fF
     - 0.115 dB
     - small
   * - g4
     - 311 fF
     - 0.05 dB
     - 0.9 dB
   * - rfin
     - 46 fF
     - 0.003 dB
     - 0.14 dB
   * - nc
     - 205 fF
     - 0.007 dB
     - none

g3 and n1 cost about 3 dB per pF, twice the estimate, because they ran the
length of the channel to the enable block. The second cut puts C_c3, R_g3,
M3 and the g3 switch beside M1 and R1, and the g4 copy and switches beside
M4, so that none of these nets enters the long channel. C_c4 is now six
cap_mim_m3_2 units stacked on six cap_mim_m3_1 units with g4 on the shared
metal4, which takes the bottom plates off g4. Extracted, g3 has 11 fF and
n1 22 fF to vss, and NF at ss_hot fell to 4.10 dB with S11 at -8.73 dB
(``signoff sim signoff/lna.toml noise`` and ``ac``). g4 still has 125 fF to
vss, mostly from the contact strips of the upper units, which the metal3
under them does not shield.

Model
-----

The first cut of the model bench ran ngspice from the project root, so the
block runs wrote their waveforms there and the script then failed to find
them in its run folder (``signoff sim signoff/lna.toml model --corner tt``).
ngspice now runs in the run folder.

Over the linearity sweep the model first read IM3 at -144 dBm for -60 dBm
per tone, where the transistors gave -161 dBm and a cubic must fall 3 dB per
dB. The model was read over 320 to 420 ns after an enable at 0 ns, and the
start-up transient of its high-pass (42 ns at tt) still moved the products
there. At -45 dBm the product read 1.8 uV, against 2.5 uV over 720 to 820 ns
and 2.6 uV on the transistors. The model's sweep is now read over 720 to
820 ns.

The cubic model compresses 1 dB at -17.27 dBm per tone, and the
transistors (both blocks extracted) at -12.84 dBm, because IM3 on the transistors grows by less than
3 dB per dB from -35 to -20 dBm before it steepens again (``make model`` on
ca351bb, ``doc/records/model_linearity.md``). The model is the cubic that the
specification asks for, so this is recorded and not fixed, and the datasheet
limits the model to about -25 dBm per tone.

The linearity records and the datasheet's compression points stayed those
of ``make model`` on 4919de5 when the sizing changed after it: -11.10 dBm in
the high range and 1.93 dBm in the low range, where ``make model`` on
ca351bb gives -12.84 and 1.57 dBm with both blocks extracted. Their netlist, the core extracted with
the bias schematic, was right on 4919de5, but the bias block was drawn
after it, and every ``signoff sim`` run has extracted both blocks since;
``model/records.tcl`` read only the core's header, so a rerun would have
kept the old words. ``make model`` reran on ca351bb, and the records now
read the headers of both blocks and fail on a run that extracts one of
them alone.

Gain step
---------

The low range steers current after the two transconductors have summed. The
plan put M5b at three times M5 with its drain through RL/3 and a PMOS switch
to vdd, and M5b's gate on M5's filtered bias, for a step of 12.0 dB. Every
figure below is the step at 600 MHz (high-range gain less low-range gain,
``gain_step_db`` as ``ac`` prints it now), from a hand deck that ran ``ac``
and ``.noise`` in both ranges through ``signoff sim --schematic`` at the five
locked corners and, where the row says nine, at the four crossings of
``benches/crossings.toml`` too. The attempts, in order:

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Change
     - Gain step
     - Corners
   * - First cut as planned: M5b 600 um, 48 RL stripes as RL/3, 240 um
       switch, gate5 filter 10 kohm and 1 pF
     - 7.6 (ff_hot_low) to 10.0 dB, and the high-range gain at tt fell
       from 18.79 to 17.88 dB
     - five
   * - Cause of the gain loss, an ideal 100 pF on gate5: M5b's channel
       couples nc to gate5 with about 0.9 pF in the high range, so a 1 pF
       filter is no AC ground. The 48 stripes hang on nc through M5b and
       cost 0.4 dB at 1 GHz (17.61 against 18.01 dB with one stripe)
     - 8.2 (ff_hot_low) to 10.5 dB
     - five
   * - 1: gate5 filter 1.25 kohm and 8 pF (MOS), dump resistor 24 ohm in
       16 short stripes, and replica fingers switched into the vcasc
       diode in the low range, because the quarter current density raised
       nc by 0.1 to 0.14 V and M4's gm by up to 18%
     - 9.33 (ff_hot_low) to 11.18 dB
     - nine
   * - 2: M5 and M5b at L = 0.25 um, for less gds5
     - 9.81 to 11.17 dB, with the low-range NF up to 9.61 dB and the
       high-range NF 0.1 dB higher. Dropped
     - nine
   * - 3: M5 300 um and M5b 900 um, for a lower current density
     - 9.53 to 11.14 dB. Dropped
     - nine
   * - 4: dump resistor cut to about 5 ohm
     - 10.12 to 11.56 dB
     - nine
   * - 5: no dump resistor, M5b 720 um
     - 11.24 to 12.73 dB
     - nine
   * - 6: dump switch 480 um
     - 11.67 to 12.91 dB
     - nine
   * - 7: M5b 700 um, the low-range replica 3.5 times the vcasc diode
     - 11.58 to 12.75 dB
     - nine
   * - 8: gate5 filter 2.5 kohm and 4 pF, for wake-up (below)
     - 11.42 (ff_hot_low) to 12.68 dB (ss_hot), low-range NF at most
       9.06 dB on the locked corners and 9.45 dB at the fast, hot, low
       supply crossing with high resistors
     - nine
   * - 9: the drawn core of attempt 8 gave 11.30 to 12.64 dB, but the
       ``iip3`` post failed at ff_hot_low and ff_hot, where IM3 rose 3.21
       and 3.26 dB per dB. The switch's gate overlap, off with its gate at
       vdd, hangs on nc through M5b in the high range (taking the switch
       out gave 2.98). The switch went to 240 um, which gave 3.11 on the
       schematic at ff_hot, and M5b to 740 um with the replica at 3.7
     - 11.29 (ff_hot_low) to 12.83 dB (ss_hot) on the schematic, 11.17
       to 12.81 dB extracted, and IM3 slopes of at most 3.14 extracted
     - nine, five extracted

The step falls short where the high range is squeezed. At ff_hot_low M5 has
0.49 V of Vds and M4 0.47 V in the high range, so gds5 and gds4 take a
larger share of M4's current than in the low range, where two wide
cascodes run at a quarter of the density. A dump resistor that levels the
two drains keeps that difference. Without it M5b's drain sits at vdd less
the switch drop, above rfout, and the extra Vds adds current to M5b where
gds is largest, which is the same fast and hot corners. The spread over the
nine corners went from 1.85 dB to 1.26 dB with a 480 um switch and to 1.54
dB with the 240 um switch that IIP3 allows. With the width ratio of 3.7 the
extracted step is inside 11 to 13 dB with 0.17 dB to spare below and 0.19
dB above. A wider switch buys step margin only at the cost of the IM3 slope
at the fast corners.

Before drawing we estimated that the interdigitated cascode row and the
switch would add 0.1 to 0.2 pF to nc, about 0.005 dB of NF at 0.03 dB per
pF, and move the step by under 0.1 dB. Extracted, nc has 486 fF in all, of
which 147 fF is to dump (tied to nc through M5b in the high range). The
step moved from 11.29 to 11.17 dB at ff_hot_low, and the high-range NF at
ss_hot from 4.05 dB on the schematic to 4.22 dB extracted, against 3.97 and
4.10 dB for the core before the low range was added (``signoff sim
signoff/lna.toml noise --corner ss_hot``, schematic and extracted). The
drawn range circuit therefore cost about 0.04 dB more than estimated.

Wake-up with the larger gate filter
-----------------------------------

With 8 pF on gate5 the ``wake`` figure at ss_cold rose to 198.3 ns on the
schematic against 176.7 ns for the landed design, because the 80 uA vcasc
mirror must charge the cascode gates. Doubling that mirror with a 4 pF
filter gave 186.7 ns, since the start-up kick then overshoots vcasc by
0.2 V. The 80 uA mirror with 4 pF and 2.5 kohm gave 185.0 ns in the high
range and 180.0 ns in the low range (``signoff sim signoff/lna.toml wake
--corner ss_cold --schematic``). In a hand run at tt with ideal capacitors
on gate5, 5 pF gave 18.58 dB of high-range gain at 600 MHz against 18.75 dB
with 100 pF, so the smaller filter costs about 0.2 dB.

Run time of continuous integration
----------------------------------

A clean-clone run of continuous integration on 4441cbe took 2078 s for
``make check`` on an idle 8-core machine, over the 30 minutes it must stay
within, and its ngspice runs added up to 219 CPU-minutes: ``wake`` 4908 s,
``model`` 3142 s, ``iip3`` 2575 s, ``function`` 1027 s, ``range`` 648 s and
``startup`` 480 s over the five corners. On a machine of 2 cores that is
about 115 minutes against a limit of 120. Every transient ran on SPARSE
1.3, the default solver of ngspice-45, and most of its time went into
device evaluation at a fixed maximum step.

Each transient deck now sets ``.options klu`` itself. The option stays out
of the ``[spice]`` options of ``signoff/lna.toml``, because those reach the
``.noise`` benches and KLU breaks ``.noise``. KLU alone cut a 100 ns piece
of ``function`` from 25.9 to 19.6 s at ss_cold, with the same points and
iterations. The rest came from coarser steps, each kept only where no row's
figure moved. Every cut below was run at the worst corner of its row with
the old deck, the new deck and the old deck at half its step, so the old
setting is itself shown converged. The runs were ``signoff sim
signoff/lna.toml BENCH --corner C --samples 0 -j 1`` on the extracted core,
on 4441cbe for the old decks and on the commit of each cut. CPU is the user
time of the whole ``signoff sim``, about 12 s of it extraction, on a shared
machine, good to about 15%.

``wake``, ss_cold, step 40 ps to 80 ps (21 points a period of the tone).
Spans, on and off times and the post are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Figure
     - 40 ps, old
     - 80 ps, new
     - 20 ps
   * - ``settle_ns``
     - 171.667
     - 171.667
     - 173.333
   * - ``settle_low_ns``
     - 166.667
     - 165.000
     - 166.667
   * - ``p_mw``
     - 5.79277
     - 5.79338
     - 5.79509
   * - ``p_low_mw``
     - 5.98227
     - 5.98283
     - 5.98202
   * - CPU
     - 843 s
     - 432 s
     - 1387 s

Every one of the 16 edges is within one period of the tone (1.67 ns) of
both the old and the 20 ps run. Over the windows 100 to 217 ns after each
edge, where the 1 dB crossing lies, the amplitude differs from the 20 ps
run by at most 0.005 dB at 40 ps and 0.023 dB at 80 ps. A 90 ps step moved
one edge's window by 0.115 dB, and 100 ps moved the first edge of three
files by two periods, so 80 ps is the largest step kept.

``function``, ss_cold, step 20 ps to 40 ps: ``gain_db`` 16.5142, 16.5051
and 16.5141 dB (old, new, 10 ps), ``gain_low_db`` 3.8054, 3.8026 and 3.8064
dB, ``m1_vds`` 0.89031, 0.89034 and 0.89031 V. CPU 203, 95 and 316 s.

``range``, tt (its worst corner), step 40 ps to 80 ps, as ``wake``:
``range_settle_ns`` 8.333 ns in all three runs, ``gain_high_db`` 18.2273,
18.2174 and 18.2329 dB, ``dc_step_rise_mv`` 362.42, 362.37 and 362.59 mV.
CPU 127, 73 and 240 s.

``startup``, tt and ss_cold. The slow ramp went from a fixed 20 ns step to
at most 200 ns, and the fast ramp from a fixed 100 ps step to at most 1 ns,
both set by the truncation error with ``trtol`` cut from 7 to 0.25. With
the default ``trtol`` and a 1 ns limit the fast ramp cost a seventh as
much, but the overshoot after the kick came out 47 mV wrong at tt, of a
98 mV reference. Both figures stayed at 100% and the settled reference at
98.0232 mV (tt) and 71.6643 mV (ss_cold) in all three runs. Against the
half-step runs the written reference differs by at most 1.9 mV at the
overshoot (3.1 mV with the old deck). CPU 98, 29 and 178 s at tt.

The two-tone runs of ``iip3`` and ``model`` are four 320 ns transients a
corner at a 10 ps step, and ``model`` adds an enable run and a range run of
420 ns at 20 ps. Figures below are ``iip3_dbm`` at ss_cold (the worst
corner) and tt, and the model's figures at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Change
     - Figures and CPU
     - Kept
   * - KLU for every two-tone run, set with ``option klu`` before each
       ``tran``
     - Waveforms equal to the last digit written, and every IIP3 reading
       equal to 0.0001 dB at ss_cold and tt. 95 s against 118 s for one
       320 ns run
     - kept
   * - A shorter lead-in, read from one 320 ns run written from 0 ns with
       the beat period ending at 120 to 320 ns
     - The worst intercept at ss_cold wanders from -6.72 to -7.51 dBm for
       windows ending at 160 to 220 ns, and settles within 0.01 dB only
       after about 440 ns (-7.19 dBm in a 620 ns run). The two tones set
       off a rectified DC shift at g4, nc and the cascode gates that
       settles with about 80 ns at ss_cold (R_g4 C_c4 with high resistors
       when cold), and the gain drift it brings leaks into the product
       bins 10 MHz away. The 210 ns lead-in already leaves 0.05 dB of it
     - dropped, the lead-in stays 210 ns
   * - ``iip3`` at 20 ps
     - -7.2413 to -7.3372 dBm at ss_cold, -6.8226 to -6.7982 dBm at tt. At
       5 ps ss_cold reads -7.1919 dBm, so the reading falls about 0.01 dB
       for every ps of step, pessimistic by 0.15 dB at 20 ps against a
       margin of 4.7 dB. About 200 s a corner
     - kept
   * - 20 ps with reltol 1e-6 and trtol 1000
     - -7.2732 dBm at ss_cold, but 40% more CPU
     - dropped
   * - method gear at 20 ps
     - -7.2894 dBm at ss_cold, no closer than trapezoidal at the same step
     - dropped
   * - ``model`` two-tone runs at 25 ps, enable run at 40 ps, range run at
       50 ps, all on KLU
     - ``gain_error_db`` 0.0211 to 0.0297 dB at ss_cold and 0.0054 to
       0.0101 dB at tt, the model's gains within 0.0002 dB and its IIP3
       within 0.02 dB, ``range_tau_ns`` 0.3 to 0.4 ns longer. 357 s
       against 851 s at ss_cold, run side by side
     - kept

Before the bias block was extracted, the ngspice runs of a clean-clone CI
run took 139.3 CPU-minutes against a budget of 150. The drawn bias block
puts 212 devices into the simulated netlists where its schematic had 51,
and ``function`` at tt took 172.5 s of CPU with both blocks extracted
against 140.0 s with the bias schematic, side by side on the shared
machine. Three more cuts were tried on the three largest benches. Every
run was ``signoff sim signoff/lna.toml BENCH --corner C --samples 0 -j 1``
on the extracted core with the bias schematic, before on 1907b16 and after
on the commit of the cut. CPU is the user time of the whole ``signoff sim``
on a shared machine.

``wake``, on times. The first three on times went from 300 to 250 ns and
the runs from 1840 to 1690 ns. The last on time stays at 300 ns because
the final amplitude is read at its end. At ss_cold every one of the 16
edges, ``settle_ns`` (148.33 ns), ``settle_low_ns`` (135.00 ns) and
``p_low_mw`` (6.574 mW) came out the same, and ``p_mw`` went from 6.36877
to 6.36875 mW. A hand run of the same deck with on times of 350 ns gave
the same 16 edges and 6.36878 mW, so the old 300 ns was settled too. At
tt, ss_hot, ff_hot_low and ff_hot every edge and both powers came out the
same, except ``p_low_mw`` at ff_hot_low (15.5175 to 15.5174 mW).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle_ns``
     - ``settle_low_ns``
     - ``p_mw``
     - CPU, 1840 ns runs
     - CPU, 1690 ns runs
   * - ss_cold
     - 148.33
     - 135.00
     - 6.3688
     - 423 s
     - 377 s
   * - tt
     - 98.33
     - 91.67
     - 11.6854
     - 452 s
     - 399 s
   * - ss_hot
     - 133.33
     - 126.67
     - 10.2363
     - 490 s
     - 475 s
   * - ff_hot_low
     - 98.33
     - 98.33
     - 14.2835
     - 482 s
     - 448 s
   * - ff_hot
     - 80.00
     - 71.67
     - 20.0266
     - 466 s
     - 454 s

``iip3``, lead-in. The two tones set off a DC shift at g4, nc and the
cascode gates that settles through R_g4 C_c4, and the intercept rings about
its settled value while it does, with a period of about 90 ns at ss_cold.
We read one 620 ns run of each of the four cases at ss_cold and at tt,
written from 0 ns, over beat periods ending every 10 ns. At ss_cold the
settled intercept (windows ending at 500 to 620 ns) is -8.779 dBm in the
high range and -7.973 dBm in the low range. The old window (220 to
320 ns) reads 0.023 and 0.034 dB under that, a window ending at 250 ns
reads 0.016 and 0.017 dB over it, and one ending at 270 ns reads 0.06 and
0.09 dB over it. At tt the ringing stays within 0.04 dB after 200 ns. The
lead-in went from 210 to 150 ns (runs of 250 ns, the beat period from 150
to 250 ns). The deck warns that the span must not move without a long run.
The same commit sets KLU once with ``.options klu``, which survives
``reset`` (the run log at ss_cold reports KLU for all four runs), in place of an
``option klu`` ahead of each ``tran``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iip3_dbm``, 320 ns runs
     - 250 ns runs
     - Largest change of any reading
     - CPU, 320 ns
     - CPU, 250 ns
   * - ss_cold
     - -8.8015
     - -8.7631
     - +0.050 dB (low range, weak level)
     - 242 s
     - 192 s
   * - tt
     - -8.1206
     - -8.1197
     - +0.013 dB
     - 240 s
     - 193 s
   * - ss_hot
     - -8.4780
     - -8.4704
     - +0.018 dB
     - 247 s
     - 191 s
   * - ff_hot_low
     - -6.9308
     - -6.9306
     - 0.003 dB
     - 236 s
     - 190 s
   * - ff_hot
     - -7.2862
     - -7.2862
     - 0.005 dB
     - 254 s
     - 201 s

The tone gains moved by at most 0.0002 dB and the IM3 slopes by at most
0.005. At the crossing ff_cold_high (``signoff sim benches/crossings.toml
iip3 --corner ff_cold_high``) both decks fail the slope check as before,
with 1.26 and 1.23 dB per dB in the high range. Its eight readings moved by
at most 0.14 dB (the low range at -45 dBm, whose product at 2 F2 - F1 sits
at -137 dBV) and its worst reading from -10.14 to -10.11 dBm. CPU 261 and
209 s.

``model``, two-tone lead-in and enable span, dropped. The block runs were
read from 620 ns hand runs at ss_cold (two-tone at 25 ps, enable at 40 ps,
from the ``blocks.sp`` that the bench writes). The two-tone intercept at
the mixer node rings far more than at rfout, because the mixer coupling
(50 pF into 2 kohm) adds its own drift. ``IIP3_V`` reads 0.1318 V over 220
to 320 ns, 0.1345 V over 150 to 250 ns, 0.1392 V over 160 to 260 ns and
0.1330 to 0.1334 V over 400 to 620 ns, so no shorter lead-in holds it
within 0.5%, and the old one is itself 1.1% from the long-run value. In
the enable run the transistors' tone gain still creeps after 320 ns
(17.750 dB over 320 to 420 ns, 17.716 dB over 270 to 370 ns and 17.773 dB
over 520 to 620 ns), as does the supply current (3.971, 3.946 and
3.995 mA), so a shorter span moves the gain that ``gain_error_db`` is
taken against by 0.03 dB. Both cuts were dropped and the bench is
unchanged.

With both blocks extracted, three more cuts followed. ``off`` reads its
supply current over 0.5 to 1 us of a 1 us run instead of 1.5 to 2 us of a
2 us run. A 2 us run at ff_hot read 0.7473 and 0.9337 uA over 0.5 to 1 us
and 0.7464 and 0.9325 uA over 1.5 to 2 us in the two ranges, so the
shorter run reads 0.1% high. ``.options klu`` in the same deck gave the
same figures in 193 s of CPU against 199 s and was not kept. ``iip3``
went from a 20 to a 25 ps step. ``iip3_dbm`` read -8.6724 and -8.6797 dBm
at ss_cold, -8.1831 and -8.1602 dBm at tt and -7.5058 and -7.4898 dBm at
the crossing ff_hot_low_rhigh, every one of the eight readings moved by at
most 0.07 dB and every IM3 slope by at most 0.01, for 245 against 266 s,
236 against 272 s and 226 against 306 s of CPU on the shared machine
(``signoff sim signoff/lna.toml iip3 --corner C --samples 0 -j 1`` and
``signoff sim benches/crossings.toml iip3 --corner ff_hot_low_rhigh``).
The supply decap went from 26 to 24 fingers a device, 27 um wide, the
widest that the latch-up rule allows, which takes 12 devices out of the
extracted core at the same area (Drawn blocks in ``doc/layout.rst``).

``model``, two-tone runs at rfout. The model's four two-tone runs read
their tones and products at the mixer node over 220 to 320 ns. At the mixer
node the coupling (50 pF into 2 kohm) adds its own drift to the reading,
and the intercept there was still 0.8 to 1.5% low at 320 ns. The runs now
read ``rfout`` over the beat period from 150 to 250 ns (runs of 250 ns
written from 140 ns), as the ``iip3`` bench does. ``IIP3_V`` is a pad
amplitude taken from the ratio of tone to product at one node, so the node
drops out of it. The coupling's transfer from ``rfout`` to the mixer node
differs by 2e-7 between 490 and 500 MHz, so no scaling is needed, and both
nodes settle to the same value in a long run.

We read the settled value from one 620 ns run of each of the four cases at
ss_cold and at tt, written from 100 ns, over beat periods ending every
10 ns. At ss_cold the ``rfout`` reading still rings with a period of about
90 ns: windows ending at 240 and 260 ns read 0.4% low and 0.3% high in the
high range, and 0.6% low and 0.4% high in the low range. The window ending
at 250 ns reads within 0.06% of the settled value in both ranges. At the
mixer node the reading still swings by 0.5% from peak to peak at 500
to 620 ns. The deck warns that the span must not move without a long run.
Every other
parameter came out the same to the digits printed, and ``gain_error_db``
moved by 0.0014 dB at ss_cold and 0.0009 dB at tt through the model's
cubic term.

.. list-table::
   :header-rows: 1

   * - Corner and parameter
     - Mixer node, 220 to 320 ns
     - ``rfout``, 150 to 250 ns
     - Settled, 620 ns run
   * - ss_cold, ``IIP3_V``
     - 0.134711 V (-1.18%)
     - 0.136396 V (+0.06%)
     - 0.13632 V
   * - ss_cold, ``IIP3_LOW_V``
     - 0.151972 V (-1.45%)
     - 0.154301 V (+0.06%)
     - 0.15421 V
   * - tt, ``IIP3_V``
     - 0.128929 V (-0.81%)
     - 0.129966 V (-0.01%)
     - 0.12998 V
   * - tt, ``IIP3_LOW_V``
     - 0.139986 V (-0.85%)
     - 0.141148 V (-0.03%)
     - 0.14119 V

.. list-table::
   :header-rows: 1

   * - Corner
     - ``gain_error_db``, before
     - after
     - CPU, before
     - CPU, after
   * - ss_cold
     - 0.013231
     - 0.014608
     - 490 s
     - 438 s
   * - tt
     - 0.013589
     - 0.012708
     - 472 s
     - 422 s

The bias block's reference devices were tried in 4 um fingers at half the
count (xpref1 and xpref2 at 4 fingers, xnref1 at 1, xnref2 at 16, xndrv at
4), which takes 29 devices out of the extracted bias block (212 to 183).
A 4 um finger falls in another model bin than a 2 um one, with a threshold
7.7 mV lower and 6.8% more current at tt, so Iref fell 4.8% and the spot
NF at ss_hot rose from 3.931 to 4.009 dB until the reference resistor was
shortened from 55.5 to 53.7 um. With it, ``function`` at tt took 109.5 s
of ngspice CPU against 110.5 s, the mean of three side-by-side runs each,
because the matrix shrank by only 3.3%. Dropped: the saving is inside the
run-to-run spread, and it moves the bias current over the corners (1.9%
lower at ss_cold, 1.8% higher at ff_hot).

With both blocks extracted, ``wake`` stopped at ss_cold in the low
range's 47 pF run with "timestep too small" at 640 ns, the re-enable after
100 ns off (``signoff run signoff/lna.toml`` in ``make check`` on
d9e9f1d). The same run, cut to 700 ns, stopped there again on KLU and ran
through on the default sparse solver, in 82.8 s of CPU against 79.6 s for
KLU's 640 ns, and with ``method=gear`` on KLU. f72f287 left KLU out of the
deck, and the clean-clone CI run on 539a238 was green but slow: ``make
check`` took 1637 s and every process under it 188.5 CPU-minutes of user
time, against 132.9 on d9e9f1d with KLU, and the simulation runs summed to
183.5 minutes by their folders' times. ``wake`` took 4711 s of it, and
``function`` at tt 235 s, where the same deck takes 109 to 131 s outside
a sign-off run (82 s with the bias schematic in place of the extracted
block, run beside it). The sparse solver was slower in its own runs and
seems to have slowed the runs beside it as well. The clean-clone CI run on
eee7b97, with ``wake`` on KLU as below, used 148.4 CPU-minutes in all.

The whole low-range 47 pF run at ss_cold, each with three or four other
ngspice runs beside it, took 181 s of CPU on the sparse solver, 139 s on KLU with
``method=gear`` and 150 s on KLU with ``rshunt=1e12`` (1 Tohm from every
node to ground). Gear damps the ringing and moved the final amplitude from
19.89 to 19.48 mV, so it was dropped. With the shunts every settling time
at all five corners is the sparse solver's and the active power moves by at
most 0.1 uW (``signoff sim signoff/lna.toml wake --samples 0 -j 5``), so
the deck now runs KLU with ``rshunt=1e12``.

IIP3 at the fast, hot, low-supply crossing with high resistors
--------------------------------------------------------------

At ff, 85 C, 1.62 V with high resistors the high range's IM3 rises 3.21 dB
per dB between -45 and -40 dBm, outside the 3 +/- 0.2 that the ``iip3``
post accepts, so no intercept is read there. Attempt 9 of the gain step
(the dump switch cut from 480 to 240 um) was the first at it. Two more
followed, on the extracted core in the high range, with hand decks of 620 ns
at a 10 ps step read over 420 to 620 ns through ``signoff sim
benches/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Change
     - Figure
     - Kept
   * - 10: the intercept read at a lower pair, -55 and -50 or -50 and
       -45 dBm
     - IM3 at 2 F1 - F2 is -132.4, -142.0, -114.5 and -98.4 dBV at rfout
       for -55, -50, -45 and -40 dBm, a slope of -1.9 from -55 to -50 and
       5.5 from -50 to -45, while -45 to -40 still reads 3.22. Beside the
       products sits a comb of tones 10 MHz apart around 500 MHz (-137 dBV
       at 480 MHz, -150 at 460 MHz) whose level hardly moves between -55
       and -40 dBm. No lower pair lies on the 3:1 line
     - dropped
   * - 11: a tighter tolerance, reltol 1e-6, vntol 1e-9 and abstol 1e-15
       at 20 ps
     - The step control then cuts the grid, the interpolated data carry a
       floor of -130 to -160 dBV, and slopes of 2.5 to 4.1 were read. The
       comb stays
     - dropped

The cause is in the circuit, not the simulator. In the high range M5b is
on with its drain (dump) held only by the off switch, so it sits at a Vds
of about 17 uV and swings by 60 to 270 uV at -55 to -45 dBm. Its drain and
source change places at every sign change of Vds, and near each null of
the two-tone envelope the swing falls under the offset, so the pattern
repeats once a beat period and puts the comb beside the products, about
17 dB under the product at -45 dBm. The schematic with M5b's gate tied to
vss, as a separate switched gate would hold it in the high range, loses the
comb and reads 2.99, 2.99 and 2.96 dB per dB from -55 to -40 dBm, an
intercept of -7.41 to -7.45 dBm and 18.54 dB of gain against 18.05 dB. That
fix needs M5b's gate strips split from M5's in the shared cascode row,
which ``layout/lna_core.tcl`` draws as one device of 188 fingers with one
gate strap, and it was not drawn.

The sizes of the next section (M3 at 32 um, M4 at 4.1 mA) changed the
reading. On cd08f89 ``make crossings`` gave IM3 slopes of 3.18 and 3.17
dB per dB at this crossing and an intercept of -7.34 dBm, so the row left
``signoff/pending``. The comb is still there and the slope sits 0.02 inside
the post's tolerance.

The same run met a new case at ff, -40 C, 1.98 V with high resistors. There
the high range's IM3 rose only 1.26 dB per dB from -45 to -40 dBm, and at
-45 dBm the products at 2 F1 - F2 and 2 F2 - F1 read -109.6 and -106.2 dBV
(3.5 dB apart, where every locked corner gives them within 0.2 dB), so a
term other than the cubic shows. The four readings lie at -4.03 to -10.14
dBm, above the -12 dBm limit, but no intercept can be read. It was not
analysed further and stands in ``signoff/pending``. With both blocks
extracted (``signoff sim signoff/lna.toml iip3 --corner ff_cold_high`` on
f72f287) the slopes are 2.57 and 2.50 dB per dB, the products lie 7.2 dB
apart at -45 dBm, and the high range's four readings are -5.77 to -0.94
dBm. No attempt at it is recorded yet.

Noise figure across mismatch at the hot corners
-----------------------------------------------

The spot noise figure over 30 fixed-seed samples spread from 3.98 to 4.52
dB at ss_hot (sd 0.139) and from 4.02 to 4.29 dB at ff_hot_low (sd 0.079),
against 4.42 dB, the specification's 4.5 dB less 0.08 dB for gate
resistance (``signoff sim signoff/lna.toml noise --corner ss_hot --samples
30``, extracted core, 4441cbe). The kit's mismatch is a threshold shift for
every MOS instance, plus small terms for every res_high_po and MIM
capacitor. To split the spread we ran the same 30 seeds with a copy of the
kit's model files outside the tree, in which an instance parameter turns
the mismatch term off. The draws stay the same, so each sample splits by
device group, and the groups added up to the whole within 0.005 dB. A DC
shift of 3 mV in series with each gate gave the same order.

.. list-table:: Share of the spread, 4441cbe, 30 samples
   :header-rows: 1
   :widths: 46 27 27

   * - Group
     - sd at ss_hot
     - sd at ff_hot_low
   * - Beta multiplier (xpref1, xpref2, xnref1, xnref2)
     - 0.101 dB (69%)
     - 0.055 dB (65%)
   * - vbn3 diode (xnbn3)
     - 0.045 dB (14%)
     - 0.036 dB (28%)
   * - vbn4 diode (xnbn4)
     - 0.040 dB (11%)
     - 0.003 dB
   * - Mirror driver (xpdrv, xndrv)
     - 0.026 dB (4%)
     - 0.012 dB (3%)
   * - M3
     - 0.014 dB (1%)
     - 0.011 dB (3%)
   * - Every other group, each
     - 0.007 dB or less
     - 0.007 dB or less

Every bias current follows Iref, and the noise figure moves by about 0.03
dB per 1% of it, so the reference devices at 1.0 to 1.25 mV of sigma
outweigh the replica diodes, whose sigma is larger (7.5 mV for the 0.5 um2
vbn3 diode) but which move one transconductor each. The attempts, in order,
on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Change
     - Figures
     - Kept
   * - 1: M3 24 to 32 um, bias unchanged
     - NF 4.22 to 4.01 dB at ss_hot, 4.13 to 3.86 dB at ff_hot_low, 0.16
       mA more at tt. The gain step at ff_hot_low fell from 11.17 to
       11.12 dB
     - kept, with the bias below
   * - 2: replica diodes made of their partners' fingers (one 4 um finger
       for vbn3, 5 um fingers for vbn4)
     - M4's current now tracks its diode over the corners. The narrow
       vbn3 fingers had been standing in for a lower current density
     - kept
   * - 3: the reference devices at four times the area, L = 4 um
     - The reference share at ss_hot halved and 30 samples spread 3.89
       to 4.09 dB, but about 2 pF on pref did not follow the start-up
       kick and the bias stayed off in ``function`` at tt, ss_cold and
       ss_hot. A start-up pull 5 to 19 times wider started it, still
       about 100 ns late at ss_cold
     - dropped
   * - 4: the PMOS reference pair at a lower W/L, for less gm/Id
     - Sensitivity halved, but xnref2 left saturation at ff_hot_low (76
       mV of Vds against 120 mV of Vdsat, Iref 17% low)
     - dropped
   * - 5: K = 16 with R retuned for the same Iref at tt
     - The drop across R rose from 98 to 160 mV at tt, the sensitivity
       to each reference device fell by a third, and pbias settled within
       1 mV 40 ns after enable at ss_cold, against 80 to 130 ns before.
       Iref spans 8.65 to 17.56 uA over the corners, against 8.35 to
       18.34 uA
     - kept
   * - 6: mirror driver at 8 fingers and 4 x Iref
     - Its share at ss_hot from 0.026 to 0.015 dB, for 25 uA at tt
     - kept
   * - 7: M3 and M4 mirrors at 20 fingers each (M3 0.76 mA, M4 4.09 mA
       at tt)
     - Each M4 finger moved NF at ss_hot by about 0.05 dB and the gain
       step at ff_hot_low by 0.08 to 0.12 dB, and power bounded it
     - kept

With these sizes 30 samples spread 3.83 to 4.14 dB at ss_hot (sd 0.073),
3.87 to 4.11 dB at ff_hot_low (sd 0.053) and 3.28 to 3.62 dB at tt. The
beta multiplier is still the largest term (61% at ss_hot), then the vbn4
diode (32%). The trial of bias mirrors and diodes at a quarter of their
current was not run, because a diode at a quarter of its size doubles its
own sigma. The current for M3 came from M4 instead, 0.26 mA less at tt.
M1 now makes 0.4 to 3.1% of the output noise (``ratios``, schematic),
against 0.09 to 0.84%, because M3 runs past the null, and IIP3 at ss_cold
fell from -7.24 to -8.77 dBm.

Drawn bias block
----------------

**The vcasc replica on M5's fingers.** The vcasc diode was one 3.42 um
finger at 80 uA, sized for M5's current density but not its finger. It is
now one 5 um finger of M5 at 125 uA (xpcasc at 20 fingers), with xrcs
shortened from 52.7 to 30.7 um a stripe, and its low-range fingers are four
5 um fingers of M5b (4.0 times the diode where M5b is 3.7 times M5, against
3.7 times before). A transient to 400 ns on the schematic at each locked
corner moved nc in the high range by +0.6 to +5 mV and in the low range by
+3 to +13 mV, with 0.05 to 0.1 mA more supply current. ``ac`` on the
extracted core then gave a gain step of 11.39 to 12.79 dB. Power at tt rose
from 11.69 to 11.83 mW (``wake`` at tt with both blocks extracted). Kept.

**First LVS of the drawing.** The reference resistor, turned a quarter, had
both end pins in one column of pads, and the nref drop ran over the vss
pin's via stack and shorted nref to vss (``signoff run
signoff/lna_bias.toml --only lvs``). The pins now sit 1 um apart across the
pads. Drops of one net that met on a track gave 16 metal3 spacing errors in
Magic, so drops keep 0.9 um from drops of the same net and 1.2 um from
others.

**Start-up on a fast supply ramp.** With the drawn bias the ``startup``
bench read 0.056% on the 1 ns ramp at ss_cold: the bias stayed off. The
sense pull-up was fed from a source follower one threshold below vdd, so
after the ramp vcglow rose only to about 0.7 V and crept up by 10 mV in 300
ns, under the NAND's threshold, and the kick never fired. The schematic had
passed the same ramp by a small margin, and the drawing's few fF of wiring
on vcglow, enp and sense tipped it. A low-threshold follower raised sense
from 0.96 to 1.05 V and left vcglow at 0.73 V after 300 ns, not enough. The
pull-up now comes straight from vdd: vcglow reaches vdd within 3 ns of the
ramp and the bias settles, and with vcg up the pfet sits 0.3 to 0.6 V below
its threshold while the strong nfet holds vcglow at vss. Both ramps then
read 100% at every locked corner (``signoff sim signoff/lna.toml startup``
with both blocks extracted). Kept.

**The bias nets' settling.** The ``bias_ready`` row was first written at 80
ns, the precharge budget of the plan. The drawn block missed it: 86.4 ns at
tt, 84.4 ns at ss_cold and 67.2 ns at ff_hot, against 45.7, 62.5 and 46.7 ns
on the schematic (``signoff run signoff/lna_bias.toml`` and ``signoff sim
signoff/lna_bias.toml bias --schematic``, before the start-up change above).
vcg is the last net. Adding the extracted wiring as capacitors to the
schematic at tt, one group at a time, gave:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Wiring added to the schematic
     - Ready
   * - none
     - 45.7 ns
   * - 150 fF on pbias
     - 67.9 ns
   * - 45, 40, 25 and 22 fF on enb, enp, kick and kickb
     - 72.5 ns
   * - 110, 95 and 67 fF on nbias, pref and nref
     - 119.7 ns
   * - all of them and 112 fF on vcg
     - 97.1 ns

After the kick the beta multiplier returns to its point with a time
constant near 18 ns, the mirror gates on pbias slew at 4 x Iref, and vcg
follows the mirror current about five times amplified through its
degenerated replica, so a few mV of error on pbias is tens of mV on vcg.
On the schematic with all the wiring, a start-up pull on nbias twice as
wide gave 92.0 ns, and every other change made it slower: half as wide 218
ns, a stronger or longer pull on pref 109 to 157 ns, a pbias pull twice as
wide 154 ns and half as wide 101 ns. The reference devices and K = 16 are
set by the noise figure across mismatch. A mirror driver at twice its
current was not tried, because it would take 0.09 mW of the 0.17 mW left
under the 12 mW power row at tt.

The 80 ns was a budget sum of the plan, and the core as built holds its
precharge longer: 97 ns at ff_hot, 116 ns at tt, 141 ns at ss_cold and
157 ns at ss_hot from en rising, read from the precharge node of the
extracted core in a 200 ns copy of ``function`` at each corner. The bias
nets must be ready before it lets go, so the row holds the block to 95 ns,
under the shortest of these, and the whole LNA's ``wake`` row (200 ns) is
where the slower settling would show. ``wake`` at ss_cold with both blocks
extracted read 136.7 ns.
