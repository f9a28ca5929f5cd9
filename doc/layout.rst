Drawn core
==========

``lna_core`` is drawn by ``layout/lna_core.tcl``, a Magic script that places
the kit's generated devices by hand and joins them with straight routes.
``make layout`` writes ``build/layout/lna_core.gds`` from an empty folder,
redraws ``doc/lna_core.png`` and runs ``signoff run signoff/lna_core.toml``,
which checks DRC and LVS, extracts the core and simulates its own row (gain
of the extracted core with the bias schematic, ``core`` bench). The bias
block stays a schematic, so ``vbn3``, ``vbn4``, ``vcg`` and ``vcasc`` are
ports of the core.

.. image:: lna_core.png

Floor plan
----------

The devices sit in one row above a metal2 channel, one track a net, with
the supply decap below the channel. From left to right the row holds the g4
copy and switches, M4 (four sections of 44 fingers), C_c4, R_B, M1, R1,
C_c3, R_g3, M3 and its switches, the vcg decap, the cascode with its gate
filter, RL and the rest of the enable block. The nets that the noise figure
is most sensitive to (g3 and n1, about 3 dB per pF to vss) are local wires
between neighbours and never enter the long channel, and the rfin and g4
tracks end left of M1.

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
- The decap is six thin-oxide nfets of 26 fingers of 25 um at L = 10 um,
  with their gates on ``top``, damped by a 1 ohm res_generic_po of w 80 um
  from vdd. Wide fingers keep the extracted netlist short (156 fingers,
  each a device in the simulation), and 25 um keeps every point of the
  diffusion within the 15 um that the latch-up rule allows from a tap.

Extraction
----------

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
     - 224 fF
     - 41 fF to rfout, 36 fF to g4
     - NF 0.03 dB per pF
   * - rfout
     - 40 fF
     - 41 fF to nc
     - gain above 1 GHz

The core is 275,100 um2 (``lna_core.area_um2``). The straight 128 um and
155 um resistors of the enable block set the length of the row, and the row
could be folded to shrink it.

Gate resistance of M4
---------------------

Neither the kit model (rgatemod 0) nor a capacitance-only extraction sees
gate resistance, so we estimate it from the drawing. Each of the 176 fingers
is 5 um wide at L = 0.15 um, or 33 squares of poly at about 48 ohm per
square, 1600 ohm end to end. Contacted at both ends, a finger acts as a
twelfth of that, 133 ohm, and the 176 fingers in parallel give 0.76 ohm.
With one poly contact per finger end at about 150 ohm, the contacts add
about 0.43 ohm, so we use 1.2 ohm.

A hand run of the extracted ``noise`` decks of ``make crossings``, with a
1.2 ohm resistor in series with the gates of all 176 M4 fingers, gives the
noise figure at 600 MHz below. With 0.76 ohm (poly alone) the cost is about
60% of this.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Extracted
     - With 1.2 ohm of gate resistance
   * - tt
     - 3.54 dB
     - 3.61 dB
   * - ss_cold
     - 3.25 dB
     - 3.30 dB
   * - ss_hot
     - 4.10 dB
     - 4.16 dB
   * - ff_hot_low
     - 4.07 dB
     - 4.15 dB
   * - ff_hot
     - 3.85 dB
     - 3.94 dB
   * - ss_hot_rlow (crossing)
     - 4.17 dB
     - 4.26 dB
