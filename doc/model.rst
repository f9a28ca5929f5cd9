Real-number model
=================

``model/lna.sv`` holds ``lna_model``, a real-number SystemVerilog model of
the whole LNA for the chip's simulations. It maps the pad node voltage
``rfin`` to the signal voltage at the mixer input, which is the gain that the
gain row judges, and it runs in Icarus and Verilator. The IP has no logic,
so ``en`` and ``low_gain`` are its only digital inputs.

Ports and parameters
--------------------

============ ============ ==================================================
Port         Type         Meaning
============ ============ ==================================================
``rfin``     input real   pad node voltage, signal part (V)
``en``       input logic  high enables, low, X or Z is disabled
``low_gain`` input logic  high selects the low gain range, low, X or Z the
                          high range
``rfout``    output real  signal voltage at the mixer input (V)
``idd``      output real  supply current (A)
============ ============ ==================================================

==================== =========================================================
Parameter            Meaning
==================== =========================================================
``GAIN_DB``          pass-band gain a1 of the high range (20 log10 a1)
``F_LOW_HZ``         first-order high-pass corner, both ranges
``F_HIGH_HZ``        first-order low-pass corner of the high range
``IIP3_V``           per-tone pad amplitude at the third-order intercept, high
                     range
``NOISE_V_RTHZ``     own output noise density of the high range, white
``GAIN_LOW_DB``      pass-band gain of the low range
``F_HIGH_LOW_HZ``    low-pass corner of the low range
``IIP3_LOW_V``       intercept of the low range
``NOISE_LOW_V_RTHZ`` own output noise density of the low range
``DELAY_S``          enable delay
``TAU_S``            enable time constant
``RANGE_DELAY_S``    delay of a range step after ``low_gain`` toggles
``RANGE_JUMP``       share of a range step, in dB, taken at once after the
                     delay
``RANGE_TAU_S``      time constant of the rest of a range step
``IDD_ON_A``         supply current, enabled, either range
``IDD_OFF_A``        supply current, disabled
``TIME_STEP_S``      sample step, 5 ps by default
``SEED``             seed of the noise generator
==================== =========================================================

The list lives in ``model/lna_parameters.svh``, which the model, its
testbench and the drive top include, so a compile needs ``-I model``. The
header also defines ``LNA_MODEL_PASS``, which passes every parameter on to
an instance with the two noise densities given.

Every step the model high-passes the input (bilinear), applies
a1 x + a3 x^3 with a3 = -4 a1 / (3 IIP3_V^2), clamped at ``|x| = IIP3_V/2``
where the cubic's slope reaches zero, low-passes the result with an exact
exponential step and multiplies it by the enable envelope. That envelope is
zero for ``DELAY_S`` after ``en`` rises and then 1 - exp(-t/TAU_S). White
noise of standard deviation NOISE_V_RTHZ sqrt(1/(2 TIME_STEP_S)) from the
model's own xorshift generator is added, so Icarus and Verilator give the
same sequence. While ``en`` is not high the output is exactly zero and the
filters are cleared.

The noise density is what the LNA adds with a noiseless source, so a chip
simulation that drives ``rfin`` from a noisy 50 ohm source gets the noise
figure right. ``en`` is sampled once a step, so a low pulse shorter than one
step does not restart the envelope.

Gain ranges
-----------

In the low range three quarters of the signal current go to a dump path,
so the gain falls by 11 to 12 dB while the supply current stays the same.
The model keeps a range share s, 0 in the high range and 1 in the low range,
and moves the gain, the upper corner and the intercept in dB by that share.
For example the gain in dB is GAIN_DB + s (GAIN_LOW_DB - GAIN_DB). The noise
density moves linearly with s, because either density may be zero.

When ``low_gain`` toggles with ``en`` high, s stays where it was for
``RANGE_DELAY_S``, then covers ``RANGE_JUMP`` of the way at once, and the
rest decays as exp(-t/RANGE_TAU_S). The transistors behave the same way.
Most of the step follows the dump switch within a couple of nanoseconds,
and the last 0.7 dB or so comes with a time constant of about 45 ns at tt,
over which ``vcasc`` and ``nc`` also settled in a schematic run. A toggle
during a step starts a new step from wherever s stands. While ``en`` is not high, s follows ``low_gain`` at
once, so the LNA wakes up in the range that was selected.

A ``low_gain`` at X or Z is taken as the high range, in the same way that
an ``en`` at X or Z is taken as disabled, so a pin that is not driven yet
cannot make the output unknown.

Parameters from the transistors
-------------------------------

The ``model`` bench of ``signoff/lna.toml`` is a command,
``tclsh model/model.tcl``. At each corner it runs ``model/blocks.sp`` on the
configured netlists (the extracted ``lna_core`` and the ``lna_bias``
schematic) and derives the parameters with the procedures in
``model/derive.tcl``:

* ``F_LOW_HZ`` and ``F_HIGH_HZ`` are the 3 dB points below and above the
  peak of an AC sweep from 100 kHz to 20 GHz, and ``GAIN_DB`` is set so that
  the model gives the AC gain at 600 MHz through both corners.
* ``IIP3_V`` comes from two tones at 500 and 510 MHz at -45 and -40 dBm, as
  the geometric mean of the four readings, after both products are checked
  to rise 3 +/- 0.2 dB per dB. The tones and products are read at ``rfout``
  over the beat period from 150 to 250 ns, as in the ``iip3`` bench. The
  intercept is a pad amplitude, so the mixer coupling scales tone and
  product alike and the node does not change it, but at the mixer node the
  coupling's own drift rings in the reading for far longer.
* ``NOISE_V_RTHZ`` is the output noise at 600 MHz from ``.noise``, with the
  source's own share taken out.
* ``DELAY_S`` and ``TAU_S`` fit the tone envelope after ``en`` rises
  through the first 10% and the last rise through 90% of its final value,
  and the two currents are the supply current before the edge and once
  settled.
* The low range gets the same AC sweep, two-tone pair and ``.noise`` run
  with ``low_range=1``, which give ``F_HIGH_LOW_HZ``, ``GAIN_LOW_DB`` (through
  ``F_LOW_HZ`` and ``F_HIGH_LOW_HZ``), ``IIP3_LOW_V`` and
  ``NOISE_LOW_V_RTHZ``.
* The range run starts in the low range with ``en`` high and a -30 dBm tone
  at 600 MHz. ``low_gain`` falls at 100 ns and rises again at 260 ns, and the
  run ends at 420 ns. The three range parameters come from this run, as
  described below.

The same enable run gives the transistors' tone gain at 600 MHz at -30 dBm
over 320 to 420 ns, and the range run gives the low range's tone gain over
10 to 100 ns, before the first toggle. The model is then compiled with the
corner's parameters and driven by ``model/lna_drive.sv`` twice, with a tone
of the pad amplitude that the transistors saw: once with the same enable
edge, and once through the same toggles. The model has no operating point,
so in the second run it is enabled a settling time (``DELAY_S`` plus 12
``TAU_S``) early and every time is shifted by that. Its gains are read over
the same windows by the same procedure. ``gain_error_high_db`` and
``gain_error_low_db`` are the magnitudes of the differences,
``gain_error_db`` is the worse of the two, and the model_gain row holds it
to 0.5 dB at every corner.

Reading a tone on a drifting node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every toggle moves the DC level of the mixer node by about 0.3 V, and the
enable edge by more, and that step decays through the mixer coupling (50 pF
into 2 kohm, about 105 ns). Over a short window the drift is close to a
straight line, and a window mean leaves its slope in the tone, about 5% of
the low-range tone over two periods right after a toggle. ``derive::tone``
therefore fits an offset, a slope and the tone together by least squares,
and every tone gain of the bench (the enable envelope, both settled gains
and the range readings) is read this way.

Range step
~~~~~~~~~~

``derive::rangeReadings`` reads the gain over four periods, a period apart,
from the reading that ends at the toggle. A reading that straddles the step
cannot fit it, and it is marked unclean when the fit leaves more than 0.2 of
the tone's RMS (a clean reading leaves about 0.04, the tone's harmonics). The
delay is the middle of the gap between the last clean reading short of half
way and the first clean one past it, so it is known to about half a period.
The rest of the step in dB, from the clean readings a period after that,
while it stays over 1% of the step, is the tail. ``derive::rangeTail`` fits
(1 - jump) exp(-(t - delay)/tau) through the tails of both steps together
by least squares on the logarithm, and ``RANGE_DELAY_S`` is the mean of the
two delays. The 1 dB settling of each step is the end of the last reading
more than 1 dB from the range entered. ``tran_range_settle_ns`` and
``model_range_settle_ns`` give the worse of the two steps, for the
transistors and for the model read the same way.

The comparison is not circular. The gains come from AC runs, and the
figures are read from transients that include the cubic, the enable
envelope and the noise of the model. By the equations, a wrong a3 sign
alone moves the model's gain by 0.08 dB at this level, and a factor of two
in a1 by 6 dB.

Figures
~~~~~~~

Besides the parameters, the bench prints these figures of the low range
and the range step. The figures of the high range keep their names.

=============================== ==============================================
Figure                          Meaning
=============================== ==============================================
``gain_error_high_db``          model less transistors, high range
``gain_error_low_db``           model less transistors, low range
``tran_gain_low_db``            transistors' tone gain, low range
``model_gain_low_db``           model's tone gain, low range
``ac_gain_low_db``              AC gain at 600 MHz, low range
``iip3_low_dbm``                intercept of the low range, available power
``im3_low_slope_low_range``     rise of the lower product, low range
``im3_high_slope_low_range``    rise of the upper product, low range
``noise_low_nv_rthz``           own output noise, low range
``nf_low_db``                   spot noise figure at 600 MHz, low range
``range_delay_ns``              ``RANGE_DELAY_S``
``range_jump``                  ``RANGE_JUMP``
``range_tau_ns``                ``RANGE_TAU_S``
``tran_range_settle_ns``        1 dB settling of the transistors, worse step
``model_range_settle_ns``       1 dB settling of the model, worse step
=============================== ==============================================

Checks and records
------------------

``model/lna_check.sv`` is the model's self-checking testbench. It runs one
set of models in each range, with every sample finite, disabled output zero,
gain, intercept, compression, clamp, settling, noise density and whiteness.
The checks of the low range carry the prefix ``low_``. The high-range set
sees ``low_gain`` at X, briefly low and then at Z, so every check of that
range also holds X and Z to the high range. A separate model steps down to
the low range and back with ``en`` high, and then has ``low_gain`` raised
while ``en`` is low. Its checks (``range_*``) compare the 1 dB settling of
each step with the value from the equations, and the gain over a 20 ns
window after each step with the mean of the gain that the equations give
over that window.

``tests/model.test`` runs the testbench at three parameter sets and against
eight broken copies, among them the low range's gain ignored, a range step
that never settles, X or Z taken as the low range and a range that does not
follow ``low_gain`` while ``en`` is low. It also lints the model with
Verilator. ``make model`` runs the model bench at every corner, the
testbench at every corner's parameters, the linearity sweeps on transistors
at tt in each range and the model over the high range's sweep, and writes
``doc/records/``. On ca351bb the cubic model compresses 1 dB at -17.27 dBm
per tone and the transistors, both blocks extracted, at -12.84 dBm, whose
IM3 grows by less than 3 dB per dB from -35 to -20 dBm
(``doc/records/model_linearity.md``), so the model is not meant for
blocking studies above about -25 dBm per tone. The model is compared with
the transistors in the high range only.
