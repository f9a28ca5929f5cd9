Real-number model
=================

``model/lna.sv`` holds ``lna_model``, a real-number SystemVerilog model of
the whole LNA for the chip's simulations. It maps the pad node voltage
``rfin`` to the signal voltage at the mixer input, which is the gain that the
gain row judges, and it runs in Icarus and Verilator. The IP has no logic,
so ``en`` is its only digital input.

Ports and parameters
--------------------

========= ============ =================================================
Port      Type         Meaning
========= ============ =================================================
``rfin``  input real   pad node voltage, signal part (V)
``en``    input logic  high enables, low, X or Z is disabled
``rfout`` output real  signal voltage at the mixer input (V)
``idd``   output real  supply current (A)
========= ============ =================================================

================ ============================================================
Parameter        Meaning
================ ============================================================
``GAIN_DB``      pass-band gain a1 (20 log10 a1)
``F_LOW_HZ``     first-order high-pass corner
``F_HIGH_HZ``    first-order low-pass corner
``IIP3_V``       per-tone pad amplitude at the third-order intercept
``NOISE_V_RTHZ`` own output noise density, white
``DELAY_S``      enable delay
``TAU_S``        enable time constant
``IDD_ON_A``     supply current, enabled
``IDD_OFF_A``    supply current, disabled
``TIME_STEP_S``  sample step, 5 ps by default
``SEED``         seed of the noise generator
================ ============================================================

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
  to rise 3 +/- 0.2 dB per dB.
* ``NOISE_V_RTHZ`` is the output noise at 600 MHz from ``.noise``, with the
  source's own share taken out.
* ``DELAY_S`` and ``TAU_S`` fit the tone envelope after ``en`` rises
  through the first 10% and the last rise through 90% of its final value,
  and the two currents are the supply current before the edge and once
  settled.

The same enable run gives the transistors' tone gain at 600 MHz at -30 dBm
over 320 to 420 ns. The model is then compiled with the corner's parameters,
driven by ``model/lna_drive.sv`` with a tone of the pad amplitude that the
transistors saw and the same enable edge, and its gain is read over the same
window by the same procedure. ``gain_error_db`` is the magnitude of the
difference, and the model_gain row holds it to 0.5 dB at every corner.

The comparison is not circular. The parameter comes from the AC run, and
the figure is read from transients that include the cubic, the enable
envelope and the noise of the model. By the equations, a wrong a3 sign
alone moves the model's gain by 0.08 dB at this level, and a factor of two
in a1 by 6 dB.

Checks and records
------------------

``model/lna_check.sv`` is the model's self-checking testbench (every sample
finite, disabled output zero, gain, intercept, compression, clamp, settling,
noise density and whiteness). ``tests/model.test`` runs it at three
parameter sets and against four broken copies, and lints the model with
Verilator. ``make model`` runs the model bench at every corner, the
testbench at every corner's parameters, the linearity sweep on transistors
at tt and the model over the same sweep, and writes ``doc/records/``. The
cubic model compresses about 5 dB earlier than the transistors, whose IM3
has a null near -20 dBm per tone (``doc/records/model_linearity.md``), so
the model is not meant for blocking studies above about -25 dBm per tone.
