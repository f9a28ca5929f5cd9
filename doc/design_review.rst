Design review
=============

The plan was reviewed before any design work, by reading and hand
calculation, a second set of cases was worked through the plan later, and a
third when the bias block was drawn.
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
     - Exact equations in the sizing. ``ratios`` prints the design ratio
       beside the simulated gm4/gm3 and M1's share of the output noise.
     - ``ratios`` with ``--schematic`` (``ratio_design``,
       ``ratio_effective``, ``ratio_null``, ``m1_share_pct``)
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
     - RL is sixteen parallel stripes, R1 and R_B three each, all under
       100 uA per um of width at every corner and crossing (see the
       current density case below).
     - ``density`` with ``--schematic``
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
     - An NMOS on ``enb`` empties the delay when ``en`` falls.
     - ``wake`` re-enables after 20 and 100 ns off with 47 and 100 pF and
       reports the slowest edge of all as ``settle_ns``
   * - After a short off time the bias did not restart at ss_cold. The
       start-up kick waits for ``vcglow``, which recharged through a weak
       pull-up at about 0.4 V per us, so the LNA stayed off for about 2.2
       us after 20 ns off. After 2 ns off the kick fired for only 2 ns,
       because ``vcg`` was still at 0.7 V on its decap, and the beta
       multiplier took about 200 ns to climb out of its low state.
     - serious
     - A PMOS on ``enp`` holds ``vcglow`` high while ``en`` is low, and
       the ``vcg`` power-down switch went from 1 to 4 um, so ``vcg`` is
       empty within 2 ns and a re-enable after that gets a whole kick.
     - ``wake`` (20 and 100 ns off) at every corner
   * - Re-enables after 2 to 3 ns off took 190 to over 248 ns at ss_cold,
       because the delay reset raced the bias power-down.
     - serious
     - A latch holds core and bias block off for at least 5 ns.
     - ``wake``, 1.0 to 3.0 ns off
   * - IIP3 was read at -30 dBm per tone, where IM3 rises only 2.75 dB per
       dB, so the figure was 1.3 to 3.7 dB optimistic, and the bench
       settled 30 ns before its window against an R_g4 C_c4 of 40 ns.
     - moderate
     - Two levels, -45 and -40 dBm per tone. ``iip3.tcl`` fails when the
       slope of either IM3 product between them is outside 3 +/- 0.2 and
       reports the worst of the four intercepts. The window (220 to
       320 ns) starts after five R_g4 C_c4 constants (42 ns).
     - ``iip3``, and the tcltest cases ``iip3-1.3`` (fifth-order term)
       and ``iip3-4.*`` (slopes of 2.7, 3.3, 1 and a fixed floor)
   * - The schematic NF margin would not survive layout: 4.38 dB at
       ff_hot_low and 4.45 dB at the ss, 85 C, low-resistor crossing
       against 4.5 dB, with 0.13 to 0.17 dB of wiring and 0.1 to 0.3 dB of
       M4 gate resistance still to come.
     - serious
     - C_c4 21.8 pF, M4 880 um, M1 at L = 0.25 um, R_B 420 ohm, RL 105
       ohm and more M4 current within 12 mW brought the schematic to
       4.18 dB at worst (ss_hot_rlow). The drawn core keeps g3 and n1 to
       a few um and stacks C_c4 with g4 on its middle plate. Extracted,
       NF is at most 4.10 dB over the corners and 4.17 dB over the
       crossings, 4.16 and 4.26 dB with M4's gate resistance added.
       With the low range built, extracted NF is at most 4.22 dB over
       the corners and 4.24 dB over the crossings, and 4.30 and 4.32 dB
       with the gate resistance of M4, M5 and M5b.
     - ``noise`` on the extracted core at every corner, ``make
       crossings``, the gate-resistance hand run in ``doc/layout.rst``
       and the attempts in ``doc/failures.rst``
   * - Resistor current density: RL carried 169 uA per um of width at
       ff_hot and the precharge copy resistors up to 280 uA per um, against
       the 100 uA per um that the kit's documentation prefers.
     - moderate
     - RL is sixteen stripes of 5.73 um, the copy resistors are 2.85 and
       1.41 um wide, and every resistor was checked at its worst corner and
       crossing. The worst is R1 at 98 uA per um at ff_hot.
     - ``density`` with ``--schematic`` at every corner and crossing,
       which exits non-zero above 100 uA per um
   * - Every bench had ideal rails. With 1 nH in each of vdd and vss, mu
       fell to 0.79 at 7.6 GHz at ss_hot, an undamped 20 pF decap put the
       rail resonance in the band, and ``stab`` stopped at 10 GHz with its
       minimum still falling.
     - serious
     - ``lna_core`` holds a damped 300 pF decap (thin-oxide gates with a
       1 ohm poly resistor). ``stab`` has a bond wire on each rail, port 2
       and the mixer load on chip vss and sweeps to 100 GHz. mu is at
       least 1.006 up to 3 nH a rail on the schematic, and a copy of the
       core without the decap fell to 0.97 at 1 nH (ss_hot). ``rails`` shows gain, S11 and NF unchanged from 0.5
       to 2 nH a rail.
     - ``stab`` at every corner, and ``rails --at lrail=0.5n,1n,2n``
   * - Lesser cases: ``ac`` read gain ahead of the 50 pF mixer coupling
       and its grid ended the band at 980.6 MHz, ``noise`` printed gm4/gm3
       without the coupling dividers and M1's output conductance, ``nc``,
       ``foot3`` and ``foot4`` floated while ``en`` was low, and the
       comment on the vcg replica was stale.
     - minor
     - ``ac`` reads the mixer node on a linear grid with both band edges,
       ``ratios`` measures the null by a test current across M1, 0.42 um
       holds keep the floating nets at vss, and the comment was rewritten.
     - ``ac``, ``ratios``, ``off``
   * - Rows that read device probes cannot run on the extracted core,
       whose devices are renumbered.
     - moderate
     - Every bench that carries a row reads nets of the core only. The
       ratios and the noise shares moved to ``ratios``, which no row uses.
       ``startup`` still prints the reference current from a device probe
       in ``lna_bias`` beside its rows, which works because that block
       stays a schematic.
     - ``noise`` and ``ac`` on the extracted core
   * - A model whose gain parameter and compared gain come from the same
       run agrees by construction, so its row could never fail.
     - serious
     - The ``model`` bench sets a1 and the band corners from an AC run and
       compares the gain of a tone transient at -30 dBm with the model
       driven by the same pad amplitude and enable edge, read by the same
       procedure over the same window. The cubic, the enable envelope and
       the model's noise are all in the compared figure.
     - model_gain at every corner, ``tests/derive.test``
   * - A circuit slip must move a figure of the model and be caught. The
       vbn4 output mirror drawn with 5 fingers instead of 20 gives the
       vbn4 diode a quarter of its current, M4's bias falls with it, and
       the gain at 600 MHz falls from 19.02 to 15.26 dB at tt (2.3 to 4.4
       dB over the corners, ``ac`` on a patched copy).
     - moderate
     - Planted as ``tests/faults/vbn4_mirror_fingers.patch``. The model
       bench reads the lower gain as a lower ``GAIN_DB``, and the gain row
       fails at ss_cold (10.50 dB).
     - ``[[fault]]`` on spec:gain in ``signoff/lna.toml``
   * - A cubic compresses 1 dB about 9.6 dB under its intercept, earlier
       than the transistors, whose IM3 grows by less than 3 dB per dB from
       -35 to -20 dBm per tone.
     - minor
     - Kept as the specified cubic. The record states where the model
       departs from the transistors, and the datasheet limits its use to
       about -25 dBm per tone.
     - ``make model`` (``doc/records/model_linearity.md``)
   * - The datasheet's compression points came from an earlier sizing
       (-11.10 dBm in the high range on 4919de5, against -12.84 dBm on
       ca351bb, extracted) and named the bias schematic.
     - moderate
     - ``make model`` reran on ca351bb, and the records read both blocks'
       netlists.
     - ``make model``, and ``records-4.8.1`` in ``tests/sweep.test``
   * - The stability figure was read where the sweep ends. ``stab``
       reported mu_min = 1.0022 at 100 GHz, where mu tends to 1 because
       the devices have no power gain left, and the README gave 0.0022 as
       the margin. Up to 10 GHz, the range of the row's wording, the least
       mu was 1.143 (ss_hot) on the extracted core.
     - moderate
     - The sweep still runs to 100 GHz and ``mu_min`` is still the row's
       figure. ``stab`` also prints ``mu_inband_min`` and
       ``mu_inband_min_freq_hz`` (10 MHz to 10 GHz) for each range and
       for the worse one, and the README and the datasheet give both, with
       the in-band figure as the margin.
     - ``stab`` at every corner (``mu_inband_min``)
   * - Low gain range, noise: the first budget left out the two
       cascodes. In the low range M5's channel noise reaches RL through
       M5b's 1/gm and M5b's through M5's, about 2.4 times RL's own noise,
       so the low-range NF is 8.3 to 9.7 dB over the corners and crossings
       on the extracted core, not 5.5 dB.
     - serious
     - The row ``nf_low`` is at most 10 dB. ``noise`` prints
       ``nf_low_db`` (and the band edges) from the same ``.noise`` run in
       the low range.
     - ``nf_low`` at every corner on the extracted core
   * - Low gain range, a switch in M5b's gate: at ss_cold the cascode gate
       sits near 1.25 V on 1.62 V, so a series gate switch has 0.5 to 1
       kohm, M5b's gate is no AC ground and the step falls to 7.6 to
       9.7 dB.
     - serious
     - M5b's gate is tied to gate5 for good and the range switch is a
       PMOS at vdd in M5b's drain path, with its gate at a rail. The
       gate5 filter is 2.5 kohm and 4 pF (MOS), because M5b's channel
       couples nc to gate5 with about 0.9 pF in the high range, and with
       the landed 1 pF the high-range gain fell by 0.9 dB.
     - ``gain_step`` at every corner, ss_cold included, and ``gain``
   * - Low gain range, the step at ff_hot_low: with its drain at vdd, M5b
       had more Vds than M5 and the step was feared to exceed 13 dB, so
       the plan put RL/3 in the dump path. Worked in simulation the step
       fell short instead (9.3 dB at ff_hot_low with a levelling dump
       resistor), because the high range loses part of M4's current into
       gds4 and gds5 when fast and hot and the low range does not.
     - serious
     - No dump resistor, a 240 um switch, M5b 3.7 times M5 and replica
       fingers switched into the vcasc diode in the low range. The step is
       11.17 to 12.81 dB on the extracted core and the attempts are in
       ``doc/failures.rst``. A row with both bounds fails either way. A
       wider switch narrows the spread but bends IM3 at the fast corners
       off its 3:1 slope, which the ``iip3`` post refuses.
     - ``gain_step`` (11 to 13 dB) at every corner, and ``make
       crossings``
   * - Low gain range, the DC step at the mixer node: a range change moves
       ``rfout`` by about 0.4 V, which passes the mixer's coupling
       capacitor and decays in about 105 ns. A row that reads only the tone
       passes regardless.
     - moderate
     - No change in the steering, because an AC-only shunt would load
       ``rfout`` in the high range. ``range`` prints ``dc_step_mv`` at the
       mixer node beside ``range_settle_ns``, and the datasheet gives the
       step with the advice to change range in a receive gap.
     - ``range`` at every corner (``dc_step_mv``)
   * - Low gain range, wake-up: the larger gate5 filter must be charged by
       the 80 uA vcasc mirror, and 8 pF took the wake-up figure from 176.7
       to 198.3 ns at ss_cold on the schematic.
     - moderate
     - The filter is 4 pF, and ``wake`` runs every enable edge in both
       ranges and reports the slowest as ``settle_ns``.
     - ``wake`` at every corner
   * - Low gain range, a circuit slip must be caught. The dump switch
       driven from ``low_gain`` instead of ``low_gain_b`` puts the high
       range in the low one.
     - moderate
     - Planted as ``tests/faults/dump_switch_phase.patch`` in both the
       schematic and the drawing, so LVS still matches and the extracted
       core carries the slip.
     - ``[[fault]]`` on spec:gain_step in ``signoff/lna.toml``
   * - Continuous integration over its budget: ``make check`` took 2078 s
       on an idle 8-core machine, with 219 CPU-minutes of ngspice (``wake``
       37%, ``model`` 24%, ``iip3`` 20%), about 115 minutes on a machine
       of 2 cores against a limit of 120, and the drawn bias block will add
       about 14% to every extracted netlist.
     - moderate
     - Every transient deck sets KLU itself (not for ``.noise``, which KLU
       breaks), and each step or span was coarsened only as far as no
       row's figure moved against the old setting and a run at half the
       old step (``doc/failures.rst``, Run time of continuous
       integration). The tcltest files run side by side.
     - the CI log: the time of ``make check``, the CPU time of every
       process under it, and the run time of each bench of every
       configuration from ``benches/runtimes.tcl``
   * - Noise figure across mismatch at the hot corners: 100 samples at
       ss_hot on the extracted core gave up to 4.52 dB, and nine lay within
       the 0.08 dB of gate resistance that the extraction does not see.
       Split by device group over the same seeds, the beta multiplier's
       reference devices made 69% of the spread at ss_hot, because every
       bias current follows Iref, then the vbn3 and vbn4 diodes.
     - serious
     - The beta multiplier runs at K = 16 (160 mV across its resistor at
       tt instead of 98 mV), the mirror driver at 8 fingers, and each
       replica diode is made of its partner's fingers. M3 went to 32 um,
       past the null of M1's noise, and M4 gave up 0.26 mA to pay for it.
       30 samples now reach 4.14 dB at ss_hot and 4.11 dB at ff_hot_low.
     - ``nf_mismatch_hot`` (30 samples at ss_hot and ff_hot_low, at most
       4.42 dB) and ``nf_mismatch`` (30 samples at tt)
   * - At ff, 85 C, 1.62 V with high resistors the high range's IM3 rose
       about 3.2 dB per dB from -45 to -40 dBm with the landed sizes, and
       no lower pair of levels lies on the 3:1 line. M5b is on in the high
       range with its drain held only by the off dump switch, at a Vds of
       about 17 uV, and its drain and source trade places near each null
       of the two-tone envelope, which puts a comb of spurs beside the
       products.
     - minor
     - No circuit change. With M5b's gate at vss in the high range the
       schematic reads 2.96 to 2.99 dB per dB and -7.4 dBm, so the fix is
       a gate of its own for M5b, switched with the range, which needs the
       shared cascode row redrawn. Three attempts are recorded in
       ``doc/failures.rst``. With the sizes of the mismatch work the
       crossing reads 3.18 dB per dB and -7.34 dBm, 0.02 inside the post's
       tolerance, and left ``signoff/pending``. The same run found no
       intercept at ff, -40 C, 1.98 V with high resistors (1.26 dB per
       dB; 2.57 with both blocks extracted), which is not analysed yet and
       stands in ``signoff/pending``.
     - ``make crossings`` (``iip3``)
   * - Drawn bias block, the planted faults: ``vbn4_switch_phase`` and
       ``vbn4_mirror_fingers`` patched the bias schematic only. With the
       block simulated from its drawing, the patched schematic no longer
       matches the unchanged layout, so the run stops or the fault never
       reaches the simulated netlist. The core's build rule also emptied
       ``build/layout``, which would delete the bias GDS in a fault's copy.
     - serious
     - Both faults patch ``layout/lna_bias.tcl`` as well (the switch's gate
       net in the logic list, xpbn4's finger count in the mirror row list)
       and carry the build line ``make -B
       build/layout/lna_bias/lna_bias.gds``, so LVS still matches and the
       fault's figure moves. Each drawn cell is built in a folder of its
       own (``make gds``).
     - both ``[[fault]]`` entries on spec:gain in ``signoff/lna.toml``:
       on f72f287 the switch phase gives 5.16 dB and xpbn4 at 4 of its 20
       fingers 9.63 dB at ss_cold, against at least 12 dB
   * - Drawn bias block, the start-up bench read the reference current
       from a device probe, which names nothing once extraction renumbers
       the devices, so every start-up row would fail.
     - serious
     - ``startup`` reads the reference as the voltage on ``nref``, across
       the beta multiplier's resistor, and judges the operating point by
       it. Benches that run on extracted blocks read nets only.
     - ``startup_slow`` and ``startup_fast`` at every corner with both
       blocks extracted
   * - Drawn bias block, start-up after a 1 ns supply ramp at ss_cold: the
       sense pull-up ran from a follower one threshold below vdd, vcglow
       stopped near 0.7 V under the NAND's threshold and the bias stayed
       off (0.056%). The schematic had passed by a small margin.
     - serious
     - The sense pull-up runs straight from vdd, and with vcg up it sits
       below its threshold.
     - ``startup_fast`` at every corner with both blocks extracted
   * - Drawn bias block, settling: the wiring on the reference nodes and
       pbias slows the bias nets after the kick, from 46.7 to 87.0 ns at
       tt, past the plan's 80 ns budget for the precharge.
     - moderate
     - No circuit change (the trials are in ``doc/failures.rst``). The
       core's precharge lasts 97 to 157 ns over the locked corners, and
       the bias nets are ready inside it.
     - ``bias_ready`` in ``signoff/lna_bias.toml`` (at most 95 ns at tt,
       ss_cold and ff_hot), and ``wake`` at every corner
   * - Drawn bias block, run time of continuous integration: with the
       bias block extracted every netlist grows (212 devices against 51 in
       the schematic), a third configuration adds DRC, LVS, extraction and
       a transient, and the two-tone and wake-up runs spent most of their
       time before the window that their rows read.
     - moderate
     - Each bench simulates the span that its row reads, checked once
       against a finer or longer run (``doc/failures.rst``, Run time of
       continuous integration): the wake-up bench's on-times, the two-tone
       lead-in of ``iip3`` and of the model, a 25 ps step for ``iip3``, one
       1 us run a range for ``off``, twelve fewer decap devices, and
       ``wake`` on KLU with a shunt on every node, where the sparse solver
       had cost 55 CPU-minutes. The clean-clone run on eee7b97 took 1337 s,
       and its ngspice runs at most 142.6 CPU-minutes.
     - the time of ``make check`` and the CPU time of the sign-off runs,
       which the log of ``.ci/run`` prints, given in the README
