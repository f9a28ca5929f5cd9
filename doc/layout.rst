Drawn blocks
============

Both blocks of the IP are drawn by Magic scripts that place the kit's
generated devices by hand and join them with straight routes:
``layout/lna_core.tcl`` for the core and ``layout/lna_bias.tcl`` for the bias
block, with the drawing procedures they share in ``layout/draw.tcl``. ``make
gds`` draws each into a folder of its own (``build/layout/lna_core/`` and
``build/layout/lna_bias/``) from an empty start, and Magic's own DRC lines
stop the build. ``make layout`` redraws both, renews their pictures and runs
``signoff run`` on ``signoff/lna_core.toml`` and ``signoff/lna_bias.toml``,
which check DRC and LVS, extract the block and simulate its own row. The
core's row (``core`` bench, gain of the extracted core) runs it with the
bias schematic, and the bias block's row (``bias`` bench) runs it alone with
the core's loads. ``signoff/lna.toml`` simulates every bench with both
blocks extracted.

Core
----

.. image:: lna_core.png

Floor plan
~~~~~~~~~~

The devices sit in one row above a metal2 channel, one track a net, with
the supply decap and C_f5 below the channel. From left to right the row
holds the g4 copy and switches, M4 (four sections of 44 fingers), C_c4,
R_B, M1, R1, C_c3, R_g3, M3 and its switches, the vcg decap, the cascodes
M5 and M5b with the dump switch above them, R_f5, the vcasc decap, RL, the
range buffer, the enable latch and its off-time timer, and the rest of the
enable block. The nets that the noise figure is most sensitive to (g3 and
n1, about 3 dB per pF to vss) are local wires between neighbours and never
enter the long channel, and the rfin and g4 tracks end left of M1. The
range input ``low_gain`` is a CMOS input, labelled on its own track like
the other ports, and so is ``enable``, the latched enable that the bias
block takes as its ``en``.

A few choices are not what a reader would expect:

- C_c4 is six cap_mim_m3_2 units stacked on six cap_mim_m3_1 units. g4 is
  the shared metal4 plate, so it is shielded from the substrate, and rfin
  is both the metal3 bottom and the metal5 top. The generators put both
  bottom-plate contacts on the same side, where they would short, so the
  upper unit is mirrored and moved 0.23 um.
- Every M4 finger is contacted at both ends. Below 0.26 um of length the
  generator contacts each finger at one end, alternating, so the script adds
  a second, staggered row of poly contacts.
- R1, R_B and RL are arrays with a dummy stripe at each end, tied to vss.
  LVS drops them as shorted dummies.
- M5 and M5b are one nfet of 188 fingers of 5 um, so that both ranges see
  the same gradients and the step between them stays the width ratio. All
  fingers share the source strips (nc) and the gate (gate5). Of the 94 drain
  strips, 20 go to rfout and 74 to dump, spread evenly by
  ``rfout_strips`` in the script, so three or four dump strips lie between
  two rfout strips. Each drain strip serves two fingers, and LVS merges them
  into W = 200 um on rfout and W = 740 um on dump. Three metal2 bars run
  along the row, rfout at the bottom, nc in the middle and dump on top, and
  each strip has via1 only under its own bar.
- The dump switch (48 fingers of 5 um) sits right above the cascode row. Up
  to 8 mA flows in the dump net, so the dump bar of M5b and the drain bar of
  the switch are joined by one metal3 plate with via2 along both bars, and
  the dump net never enters the channel. The switch's source and gate leave
  to the right of the row.
- C_f5 is a thin-oxide nfet of 24 fingers of 10 um at L = 2 um, with its
  gate on gate5 and the rest on vss. It sits below the channel right of the
  decap, its drains and sources join the decap's vss bus, and its gate rises
  on metal3 into the gate5 track under R_f5.
- The decap is six thin-oxide nfets of 24 fingers of 27 um at L = 10 um,
  with their gates on ``top``, damped by a 1 ohm res_generic_po of w 80 um
  from vdd. Wide fingers keep the extracted netlist short (144 fingers,
  each a device in the simulation), and 27 um is the widest that keeps
  every point of the diffusion within the 15 um that the latch-up rule
  (LU.2) allows from a tap. Fingers of 29.5 um failed it. The channel
  resistance of the bank and the RC corner of each finger depend on L and
  the total width only, so the wider fingers leave them as they were.

Extraction
~~~~~~~~~~

The figures below come from the extracted netlist of ``signoff run
signoff/lna_core.toml`` (capacitance only, the wiring loads summed per
net). Couplings between rfin and g4 and between n1 and g3 lie across C_c4
and C_c3 and only add to them. The costs per pF were measured at ss_hot on
the first cut, by setting one net's wiring to vss to zero in its extracted
netlist and rerunning ``noise`` and ``ac``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Net
     - To vss
     - To other nets
     - Cost
   * - rfin
     - 128 fF
     - 938 fF to g4, 38 fF to n1
     - S11 3 dB per pF at 1 GHz
   * - g4
     - 125 fF
     - 938 fF to rfin, 36 fF to nc
     - NF 0.16 dB per pF, S11 3 dB per pF through C_c4
   * - n1
     - 22 fF
     - 43 fF to g3, 38 fF to rfin
     - NF 2.7 dB per pF
   * - g3
     - 11 fF
     - 43 fF to n1
     - NF 3.4 dB per pF
   * - nc
     - 223 fF
     - 147 fF to dump, 47 fF to rfout, 36 fF to g4, 24 fF to gate5
     - NF 0.03 dB per pF
   * - rfout
     - 40 fF
     - 47 fF to nc, 9 fF to dump, 9 fF to gate5
     - gain above 1 GHz
   * - gate5
     - 147 fF
     - 27 fF to dump, 24 fF to nc, 9 fF to rfout
     - not measured
   * - dump
     - 8 fF
     - 147 fF to nc, 51 fF to vdd, 27 fF to gate5, 9 fF to low_gain_b
     - not measured

Most of the coupling between nc, rfout and dump lies between neighbouring
strips of the cascode row, and the rfout bar has to run the whole length of
that row. Trial extractions with other widths and orders of the three bars
gave 108 to 118 fF in all on rfout. In the high range the switch is off and M5b's channel ties dump
to nc, so the wiring of dump then loads nc as well.

The core is 328,700 um2 (``lna_core.area_um2`` of ``signoff run
signoff/lna_core.toml`` on cfe7595), 1050.5 um by 312.9 um. The 155 um
resistor of the pulse delay and the decap's 27 um fingers set the height,
and the row could be folded to shrink it.

Gate resistance
~~~~~~~~~~~~~~~

Neither the kit model (rgatemod 0) nor a capacitance-only extraction sees
gate resistance, so we estimate it from the drawing. Each of the 176 fingers
of M4 is 5 um wide at L = 0.15 um, or 33 squares of poly at about 48 ohm per
square, 1600 ohm end to end. Contacted at both ends, a finger acts as a
twelfth of that, 133 ohm, and the 176 fingers in parallel give 0.76 ohm.
With one poly contact per finger end at about 150 ohm, the contacts add
about 0.43 ohm, so we use 1.2 ohm.

The cascode row is drawn the same way, 188 fingers of 5 um at L = 0.15 um
with a poly contact at each end. A finger is again 133 ohm of poly and 75
ohm of contacts, so M5 (40 fingers) has about 5.2 ohm and M5b (148 fingers)
about 1.4 ohm. M3 has 8 fingers of 4 um, contacted at both ends, or 107 ohm
of poly and 75 ohm of contacts a finger, about 23 ohm in all.

We put these in by hand on the extracted ``noise`` decks of ``signoff run
signoff/lna.toml`` on cd08f89 and of ``make crossings`` on the same
circuits and layout. Each copy of the deck gets 1.2 ohm between g4 and the
gates of all 176 M4 fingers, then also 23 ohm to the 8 M3 gates from g3,
5.2 ohm to the 40 M5 gates and 1.4 ohm to the 148 M5b gates from gate5, and
runs in ngspice with the project's ``.spiceinit``. The spot noise figure at
600 MHz is below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 15 15

   * - Corner
     - Extracted, high range
     - With M4's gate resistance
     - With every gate resistance
     - Extracted, low range
     - Low range, every gate resistance
   * - tt
     - 3.41 dB
     - 3.46 dB
     - 3.49 dB
     - 8.00 dB
     - 8.16 dB
   * - ss_cold
     - 3.17 dB
     - 3.21 dB
     - 3.23 dB
     - 7.63 dB
     - 7.74 dB
   * - ss_hot
     - 3.95 dB
     - 4.00 dB
     - 4.02 dB
     - 8.68 dB
     - 8.81 dB
   * - ff_hot_low
     - 3.96 dB
     - 4.02 dB
     - 4.05 dB
     - 8.73 dB
     - 8.92 dB
   * - ff_hot
     - 3.71 dB
     - 3.78 dB
     - 3.81 dB
     - 8.47 dB
     - 8.69 dB
   * - ss_cold_rlow (crossing)
     - 3.04 dB
     - 3.09 dB
     - 3.12 dB
     - 7.39 dB
     - 7.55 dB
   * - ss_hot_rlow (crossing)
     - 3.87 dB
     - 3.94 dB
     - 3.97 dB
     - 8.49 dB
     - 8.67 dB
   * - ff_hot_low_rhigh (crossing)
     - 4.16 dB
     - 4.20 dB
     - 4.23 dB
     - 9.20 dB
     - 9.34 dB
   * - ff_cold_high (crossing)
     - 2.98 dB
     - 3.02 dB
     - 3.05 dB
     - 7.89 dB
     - 8.03 dB

Every gate resistance together costs the high range 0.07 to 0.10 dB, most
of it M4's, and the low range 0.11 to 0.22 dB, since M5b then carries most
of the current into a low-gain output. The ``nf_mismatch_hot`` row allows
0.08 dB for it below the specification's 4.5 dB, which this estimate
straddles (0.08 dB at ss_hot, 0.10 dB at ff_hot_low). With the largest
cost added, the worst of its 60 samples stays under 4.24 dB. Every nominal
figure keeps under its limit, 4.23 dB against 4.5 dB in the high range and
9.34 dB against 10 dB in the low range.

Bias block
----------

.. image:: lna_bias.png

``lna_bias`` is 167.3 um by 124.4 um (20,800 um2, ``lna_bias.area_um2``).
Its top edge faces the core. The four outputs (vcg, vbn3, vbn4 and vcasc)
are labelled on metal3 at that edge, straight above their replica diodes,
``en`` and ``low_gain`` on their metal2 tracks, vdd on the 3 um metal2 bus
under the mirror row and vss on the tap ring. Metal4 and metal5 are left
empty, so the supply straps of the whole IP can run over the block.

Four rows of devices share two metal2 channels, one track a net. From the
bottom, row D holds the reference pfet pair and the enable, sense, NAND and
kick logic. Channel 2 lies above it, then row C with the reference nfet row,
the mirror gate driver xndrv and three switches, then the vdd bus. Row B is
the output mirror row with the four output pull-downs, channel 1 lies above
it, and row A at the top holds the replica resistors, the reference resistor
(turned a quarter, so its stripes run along x) and the low-range switch with
its inverter. The five replicas sit along the top edge over their own
resistors. Each channel takes drops from the row above and the row below,
and the script moves every device of the lower row to the right until none
of its drops can meet a drop of another net from above. Seven metal3 links
at the right join the two channels. The sizes sit at the top of the script,
the mirror row is written as a list of devices and finger counts, and the
logic as one line a device with its drain, gate and source nets.

Every matched group has a dummy at each end, tied so that LVS drops it, and
every gate runs vertically, as in the core.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Group
     - Drawing
   * - xpref1, xpref2
     - One pfet of 18 fingers of 2 um at L = 2 um, a dummy finger at each
       end and eight units of two fingers around a shared drain, ABABABAB
       (xpref1 on pref, xpref2 on nbias).
   * - xnref1, xnref2 (K = 16)
     - One row of three generated nfets of 2 um fingers at L = 2 um: 16
       fingers of xnref2 and a dummy, the two fingers of xnref1, then 16
       fingers of xnref2 and a dummy. Their sources differ (nref and vss),
       so the three devices share guard-ring sides, and the strips keep the
       2.29 um finger pitch across the breaks. The dummies sit on nref.
   * - Output mirror row
     - One pfet of 92 fingers of 4 um at L = 1 um, a dummy at each end on
       vdd and 45 units of two fingers. The units of xpdrv (8 fingers),
       xpcg (22), xpbn3 (20), xpbn4 (20) and xpcasc (20) are spread evenly
       and mirrored about the row centre, so that every device's centroid
       is the centre of the row. Six metal2 bars run along it (vdd, vcg,
       vbn3, vbn4, vcasc and pbias), and each of the 46 source strips has
       its own strap down to the vdd bus.
   * - xrref1 to xrref4
     - One res_high_po_5p73 array of six stripes of 55.5 um, in series from
       nref to vss, with a dummy stripe at each end tied to vss.
   * - Replicas
     - The finger width, length and orientation of their partners, with
       the gate contacted at both ends as there: xncg 5 fingers of 5 um at
       L = 0.25 um (M1), xnbn3 one finger of 4 um (M3), xnbn4 4 fingers of
       5 um (M4), xncasc one finger of 5 um (M5) and xncascl 4 fingers of
       5 um (M5b), all at L = 0.15 um but xncg. Their resistors (xrcg, 3
       stripes, and xrcs, 2 stripes) are arrays with a dummy stripe at each
       end, right under the replicas. The replicas carry no dummies,
       because their partners have none.

The replicas and their partners lie in different blocks, so the kit's
mismatch model sees neither their distance nor any gradient between them.
Each replica sits 3.1 um inside the bias block's top edge. The table gives
how far its partner lies from the end of today's core, so with the bias
block placed against that end (the plan for the whole IP) the two are at
least the sum apart. The folded core of the whole IP will bring M1, M3 and
M5 much closer.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Replica
     - Partner
     - Partner from the core's end
     - Replica to partner, at least
   * - xnbn4
     - M4
     - 55 um
     - 58 um
   * - xncg
     - M1
     - 315 um
     - 318 um
   * - xnbn3
     - M3
     - 408 um
     - 411 um
   * - xncasc, xncascl
     - M5, M5b
     - 468 um
     - 471 um

The extracted wiring (``signoff run signoff/lna_bias.toml``, capacitance
only, summed per net) is 181 fF on pbias, 111 fF on vcg, 110 fF on nbias,
94 fF on pref, 95 fF on vcasc, 86 fF on vbn4, 81 fF on vbn3 and 65 fF on nref.
Against the gates these nets drive it is small (pbias drives about 3 pF of
mirror gates), but it slows the bias block's start-up. On the schematic the
bias nets are ready 46.7 ns after ``en`` at tt, and with the drawing
87.0 ns (``bias`` bench). Adding the extracted wiring as capacitors to the
schematic, one group at a time, shows that the reference nodes (nbias, pref
and nref) make most of it: after the kick the beta multiplier comes back to
its point with a time constant near 18 ns, and vcg follows the mirror
current about five times amplified. ``doc/failures.rst`` gives the runs. The
core's precharge lasts 97 ns at ff_hot, 116 ns at tt, 141 ns at ss_cold
and up to 157 ns at ss_hot (extracted core), and the ``bias_ready`` row
holds the block to 95 ns at tt, ss_cold and ff_hot, the three corners of its
configuration.
