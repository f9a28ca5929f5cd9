Design review
=============

The plan was reviewed before any design work, by reading and hand
calculation, and a second set of cases was worked through the plan later.
Each case that held is kept here with the fix and the test or run that
covers it. The benches named below are the ones in ``signoff/lna.toml``,
and a row runs at every corner of the locked limits unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 10 32 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bench source fed ``rfin`` with no DC block, so R_B saw 45 ohm
       at DC, M1 went into triode and S11 rose to -3.8 dB. The ``stab``
       ports did the same to M5.
     - serious
     - A 47 pF DC block in the bench fixture and 10 nF blocks on both
       ``stab`` ports. The datasheet states that ``rfin`` sits near
       0.35 V and must be AC coupled with at most 100 pF.
     - every bench through ``benches/fixture.spice``, and ``stab``
   * - With a constant-gm bias, I1 (R1 + R_B) grows when hot, and M1 was
       left with under 0.15 V of Vds at 1.62 V.
     - serious
     - The stack drop is about 0.94 V at typical (R_B 350 ohm, R1 520
       ohm, M1 at 1.1 mA), and M1 is wide enough to reach the matching gm
       at that current. Noise figure is bought back with a wide M4.
     - ``function`` prints ``m1_vds`` at every corner, ff_hot_low included
   * - No corner combined hot, low resistors and the lowest supply, which
       is where the CG stack runs out of headroom.
     - serious
     - The corner ff_hot_low (ff, 1.62 V, 85 C, resistors and capacitors
       low) is in the locked limits.
     - every row at ff_hot_low
   * - One bias line for M3 and M4 tied their current densities together,
       so either the cancelling ratio was wrong or M3 ran at a gm/Id near
       19 and IIP3 fell to about -14.7 dBm at ss_cold.
     - serious
     - Separate mirror diodes give ``vbn3`` and ``vbn4``, and the ratio
       is set through both widths and currents.
     - ``iip3`` at ss_cold (and every other corner)
   * - The cancelling ratio ignored R_B. The null is at gm4/gm3 =
       R1/(Rs || R_B), and every noise term after the input was about 25%
       low.
     - moderate
     - Exact equations in the sizing. ``noise`` prints the design ratio
       beside the simulated gm4/gm3 and M1's share of the output noise.
     - ``noise`` (``ratio_design``, ``gm_ratio``, ``m1_share_pct``)
   * - The wake-up sum was wrong and left out the vcg decap charge and
       the DC block. One dB of gain is only about 12 mV at the M3 or M4
       gate.
     - moderate
     - The precharge pulse starts with ``en``, overlaps the bias
       start-up and forces the M3 and M4 gates from low-impedance copies
       of their bias diodes. After release each coupling network must
       settle by R_g C_c ln(dV / 12 mV) within 60 ns.
     - ``wake`` at ss_cold (and every other corner)
   * - RL cannot be one 5.73 um stripe, which is already 101 ohm at its
       minimum length.
     - moderate
     - RL is nine parallel stripes, R1 and R_B three each, all under
       100 uA per um of width at typical.
     - ``circuits/lna_combiner.spice`` and ``circuits/lna_cg.spice``
   * - The datasheet allows a 100 pF DC block, but wake-up was sized and
       tested at 47 pF only. With 100 pF, ``rfin`` is still about 30 mV
       low when a pulse sized for 47 pF ends, and the error reaches the
       M3 gate multiplied by gm1 R1.
     - serious
     - The precharge pulse lasts about 100 ns at typical, which covers
       start-up and more than five time constants of the 100 pF block,
       and R_g3 C_c3 is kept near 20 ns. A hand run with the plan's 45 ns
       pulse and R_g3 C_c3 of 200 ns settled in 258 ns at ss_cold with
       100 pF, against 218 ns with 47 pF.
     - ``wake`` runs with 47 pF and with 100 pF and reports the slower
       settling as ``settle_ns``
   * - After a short off time the pulse delay had not discharged, because
       it emptied through its 145 kohm resistor alone. A re-enable after 20
       or 100 ns off got a short pulse or none and settled in 245 and 208
       ns at ss_hot. A bench that enabled once from the operating point
       could not see it.
     - serious
     - An NMOS on ``enb`` resets the delay within 3 ns of ``en`` falling,
       so every re-enable after 5 ns or more off gets a full pulse.
     - ``wake`` re-enables after 20, 100 and 500 ns off with 47 and 100 pF
       and reports the slowest edge of all as ``settle_ns``
   * - After a short off time the bias does not restart at ss_cold. The
       start-up kick waits for ``vcglow``, which recharges through a weak
       pull-up at about 0.4 V per us, and the LNA stays off for about 2.2
       us after 20 ns off. Even with ``vcglow`` reset while ``en`` is low,
       off times of 1 to 3 ns miss 200 ns at most corners (and 5 ns at
       ss_hot), because ``vcg`` is still above the kick threshold on its
       decap.
     - serious
     - Open, in the bias block. A pull-up on ``vcglow`` while ``en`` is
       low mends off times of 10 ns or more (at most 122 ns at any corner
       or crossing in a copy of the block). To cover shorter ones the
       kick must not depend on ``vcg`` alone.
     - ``wake`` at ss_cold and ss_cold_rlow, which gives no figure yet
