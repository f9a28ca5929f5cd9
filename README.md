# watcg

watcg is a wideband inductorless low-noise amplifier, hard IP on SKY130 for
the receive path of a duty-cycled radio. It covers 0.3 to 1.0 GHz from a
1.62 to 1.98 V supply over -40 to 85 C. A common-gate input stage is matched
to the 50 ohm source, and its channel noise is cancelled by two
common-source transconductors whose currents meet in one load: the noise of
M1 has opposite signs at the input node and at the CG drain, while the
signal has the same sign at both. The cancelling ratio is set by
gm4/gm3 = R1/(Rs || R_B).

A second gain range, selected by the CMOS input `low_gain`, keeps a strong
signal from compressing the mixer. It steers current after the two
transconductors have summed, so neither the input match nor the cancelling
ratio moves. A second cascode M5b, 3.7 times M5's width and on the same
gate, takes about 79% of the summed current to vdd through a PMOS switch,
and the gain falls by 11.4 to 12.8 dB. Tied low, `low_gain` leaves the
high-range amplifier that the specification's rows judge.

```
 50 ohm source, DC block, 1 nH bond wire, 150 fF pad      (bench fixture)
        |
      rfin ----+--------------------------------------+
        |      |                                      |
      R_B   M1 (CG), gate at vcg                   C_c4, R_g4 from vbn4
        |      |                                      |
       vss    n1 -- R1 -- vdd                        M4 (CS, cancelling)
               |                                      |
          C_c3, R_g3 from vbn3 -- M3 (CS) ------------+-- nc -+- M5 -- rfout -- RL -- vdd
                                                              |          |
                                                              |   mixer input, 400 fF || 2 kohm (bench)
                                                              +- M5b -- dump -- switch (low_gain) -- vdd

 lna_enable  en -> enable latch with its off-time timer -> enable, which
             drives the bias block, the precharge pulse and its reset,
             gate copies, power-down pulls and holds
 lna_bias    enable -> beta multiplier and start-up -> vbn3, vbn4, vcg,
             vcasc, and replica fingers that lower vcasc in the low range
 lna_decap   300 pF supply decap with a 1 ohm damping resistor
```

Both blocks are drawn in Magic from the kit's generators and simulated
extracted: `lna_core` (the four RF and enable blocks and the decap) and
`lna_bias`. Each has a sign-off configuration of its own, and the whole
LNA's configuration runs every bench on both extracted blocks. The layouts,
the matched groups of the bias block and the extraction are described in
`doc/layout.rst`.

## Results

The datasheet, `doc/datasheet.md` (`make datasheet`), gives every figure
with its minimum, typical and maximum over the corners in both ranges, the
per-corner tables of power, range changes and the cancelling ratio, the
plots, the model's parameters by corner and the integration notes. It was
generated from `signoff run signoff/lna.toml` on commit cfe7595, which
ended SIGNOFF PASS (19 of 19 rows, 3 of 3 planted faults). Every figure
below is from that run, with both `lna_core` and `lna_bias` extracted from
their layouts (wiring capacitance, junction areas as drawn), unless a row
says otherwise. signoff marks the wake-up and power rows as met on the
schematic, because the kit buffer that drives `en` in the `wake` bench's
100 pF runs has no layout here and is simulated from the kit's SPICE
netlist. The LNA's own blocks are extracted in that bench as in every
other. The model row compares the real-number model, with each corner's
parameters from its own block runs, against the transistors. The worst
value over the five locked corners is given, except where a row names fewer
corners. The margin is the distance to the limit.

Where a row of the specification states no range, its bench runs both
ranges and the row takes the worse one: S11, IIP3, wake-up, disabled
current, stability and the model's gain. Gain, noise figure, power and the
function rows are the high range's. The last five rows are the project's
own: four for the low range and one for the noise figure across mismatch
at the hot corners.

| Row | Limit | Result | Worst corner | Margin | Netlist |
|---|---|---|---|---|---|
| Gain, pad node to mixer load, 0.3 to 1.0 GHz | at least 12 dB | 15.91 dB | ss_cold | 3.91 dB | both blocks extracted |
| S11 at the source, 0.3 to 1.0 GHz, worse range | at most -8 dB | -8.97 dB (low range) | ss_hot | 0.97 dB | both blocks extracted |
| Spot NF at 600 MHz | at most 4.5 dB | 3.95 dB | ff_hot_low | 0.55 dB | both blocks extracted |
| Spot NF, 30 mismatch samples at tt | at most 4.5 dB | 3.52 dB | tt, sample 28 | 0.98 dB | both blocks extracted |
| IIP3, tones at 500 and 510 MHz, -45 and -40 dBm, worse range | at least -12 dBm | -8.68 dBm (high range) | ss_cold | 3.32 dB | both blocks extracted |
| Wake-up to within 1 dB of final gain, eight enables a run, 47 and 100 pF, worse range | at most 200 ns | 136.7 ns (high range, 47 pF, first enable) | ss_cold | 63.3 ns | both blocks extracted |
| Disabled supply current, worse range | at most 2 uA | 0.98 uA (low_gain high) | ff_hot | 1.02 uA | both blocks extracted |
| Active power | at most 12 mW | 11.84 mW | tt | 0.16 mW | both blocks extracted |
| Function, whole LNA in transient at tt | at least 12 dB | 19.01 dB | tt | 7.01 dB | both blocks extracted |
| Function at every corner | at least 12 dB | 17.23 dB | ff_hot_low | 5.23 dB | both blocks extracted |
| Stability, least mu 10 MHz to 10 GHz, 1 nH a rail, worse range | at least 1 | 1.129 (low range, 10 GHz) | ss_hot | 0.129 | both blocks extracted |
| Stability, least mu 10 MHz to 100 GHz (the row's figure) | at least 1 | 1.0019 (low range, 100 GHz) | ss_hot | 0.0019 | both blocks extracted |
| Bias start-up, slow and fast supply ramp | 95 to 105% | 99.9999 to 100% | all | 5% | both blocks extracted |
| Model gain against transistors, 600 MHz tone at -30 dBm, worse range | at most 0.5 dB | 0.019 dB (high range) | ss_cold | 0.481 dB | model against both blocks extracted |
| NF stretch at tt | 3.5 dB | 3.41 dB (met) | tt | 0.09 dB | both blocks extracted |
| IIP3 stretch at tt | -6 dBm | -8.16 dBm (missed) | tt | -2.16 dB | both blocks extracted |
| Gain step, high less low range at 600 MHz | 11 to 13 dB | 11.40 to 12.78 dB | ff_hot_low, ss_hot | 0.22 dB | both blocks extracted |
| Spot NF at 600 MHz, low range | at most 10 dB | 8.70 dB | ff_hot_low | 1.30 dB | both blocks extracted |
| Range change, tone within 1 dB of its final gain, slower edge | at most 100 ns | 6.7 ns | tt | 93.3 ns | both blocks extracted |
| Low-range gain flatness, 0.3 to 1.0 GHz | at most 3 dB | 2.12 dB | ss_hot | 0.88 dB | both blocks extracted |
| Spot NF, 30 mismatch samples at ss_hot and at ff_hot_low | at most 4.42 dB | 4.06 dB | ss_hot, sample 28 | 0.36 dB | both blocks extracted |

The stability row's wording says 10 MHz to 10 GHz, and `stab` sweeps to
100 GHz and reports the least mu of the whole sweep as the row's figure. That
least value sits at 100 GHz, where mu tends to 1 because the devices have no
power gain left, so the margin is the in-band figure, `mu_inband_min`, which
`stab` prints beside it (at 10 GHz, the top of that range, in every corner).
The specification states IIP3 on the schematic. Here it is taken with both
blocks extracted, which is the harder case.

All three configurations ended SIGNOFF PASS on cfe7595: `signoff run
signoff/lna.toml` (every row and its three planted circuit faults, both
blocks extracted), `signoff run signoff/lna_core.toml` (DRC, LVS, extraction,
its own gain row and the planted layout fault) and `signoff run
signoff/lna_bias.toml` (DRC, LVS, extraction, the bias settling row
`bias_ready` at 87.0 ns against 95 ns at tt, the slowest of its three
corners, and the planted layout fault). `signoff/pending`, which `make
check` prints at the end, holds one row of the project's own, the IIP3
reading at one crossing (see Crossings). The two stretch rows are printed
and gate nothing; the noise-figure stretch is met at tt.

The noise figure across mismatch was spread mostly by the beta multiplier's
reference devices, because every bias current follows Iref. The multiplier
now runs at K = 16, its mirror driver at eight fingers, and each replica
diode is built of its partner's fingers. M3 went from 24 to 32 um, past the
null of M1's noise, which buys more signal than the M1 noise it leaves (M1
now makes 0.4 to 3.1% of the output noise, schematic), and M4 gave up 0.26 mA to pay
for it. Against the landed design the worst spot NF fell from 4.22 to 3.96
dB, the worst of 30 samples at ss_hot from 4.52 to 4.14 dB, and IIP3 at
ss_cold from -7.24 to -8.80 dBm (run on cd08f89, with the bias block
simulated from its schematic). `doc/failures.rst` gives the split of the
spread by device group and every attempt.

The gate resistance of M3, M4, M5 and M5b, which neither the kit model nor
a capacitance-only extraction sees, adds 0.07 to 0.10 dB to the spot NF in
a hand run on the extracted decks (`doc/layout.rst`, Gate resistance). With
it the worst spot figure is 4.05 dB at ff_hot_low and 4.23 dB over the
crossings, and the low range's is 9.34 dB.

The model's gain agrees with the transistors within 0.02 dB at every corner
in both ranges. The records in `doc/records/` of the input sweeps of both
ranges and of the model against them, and the compression points in the
datasheet, come from `make model` on ca351bb with both blocks extracted
(`doc/model.rst`).

Per corner, the datasheet gives the gain, noise figure at 0.3, 0.6 and 1.0
GHz and IIP3 of each range (Characteristics), the supply current and power
(Supply current and power), the range change (Changing range) and the
cancelling ratio (Cancelling ratio). The low range's NF at 1.0 GHz reaches
9.47 dB at ss_hot, where only the spot figure at 600 MHz is bound, and the
high range's reaches 4.46 dB. A range change moves the mixer node by 0.21
to 0.50 V, which decays in about 105 ns (see Integration). The constant-gm
bias holds gm R constant, so the supply current spreads from 3.96 mA at
ss_cold to 10.25 mA at ff_hot. Every poly resistor stays at or under 100 uA
per um of width at its worst corner (XRc4 at 95.3 uA per um at ff_hot,
`signoff sim signoff/lna.toml density --schematic`).

### Crossings

The crossings add ss at -40 C and 85 C against low resistors, ff at 85 C
and 1.62 V against high resistors, and ff at -40 C and 1.98 V. On the
circuits and layout of cd08f89, `make crossings`, then naming the four
crossings with `--corner`, ran `ac`, `noise` and `iip3` and stopped at
`iip3` (below). The other benches (`function`, `wake`, `off`, `startup`,
`stab`, `range` and `devices`) then ran with the same command line, one
bench after another. With `--corner`, signoff judged the power row, which
the specification states at tt only, at the crossings too, and called the
15.85 mW at ss, 85 C with low resistors a miss, so the target now runs
without `--corner` and each row keeps its corners. Over the nine corners,
the locked five from the sign-off run, the smallest margins are:

| Row | Worst over nine corners | Where | Margin |
|---|---|---|---|
| Gain | 15.11 dB | ff, 85 C, 1.62 V, high resistors | 3.11 dB |
| S11, worse range | -8.95 dB | ss_hot, and ff at 85 C, 1.62 V with high resistors | 0.95 dB |
| Spot NF | 4.16 dB | ff, 85 C, 1.62 V, high resistors | 0.34 dB |
| IIP3, worse range | -8.80 dBm | ss_cold | 3.20 dB, on eight corners |
| Wake-up, worse range, both blocks extracted | 176.7 ns | ff, -40 C, 1.98 V, high resistors (low range, 47 pF, after 2.0 ns off) | 23.3 ns |
| Function | 16.98 dB | ff, 85 C, 1.62 V, high resistors | 4.98 dB |
| Disabled current, worse range | 0.98 uA | ff_hot | 1.02 uA |
| Stability, least mu 10 MHz to 10 GHz | 1.128 | ss_hot | 0.128 |
| Stability, least mu to 100 GHz | 1.0018 | ff at 85 C and 1.62 V, and at -40 C and 1.98 V, high resistors | 0.0018 |
| Bias start-up, both ramps, both blocks extracted | 99.99% or more | every corner | 5% |
| Gain step | 11.40 and 12.83 dB | ff_hot_low, and ff at -40 C, 1.98 V | 0.17 dB |
| Low-range NF | 9.20 dB | ff, 85 C, 1.62 V, high resistors | 0.80 dB |
| Range change | 38.3 ns | ff, -40 C, 1.98 V, high resistors | 61.7 ns |
| Low-range flatness | 2.12 dB | ss_hot | 0.88 dB |

M1 keeps at least 0.445 V of Vds (ss, 85 C, low resistors). The disabled
current and power rows are stated at one corner each (ff_hot and tt), and
the crossings are given for reference: with `en` low they draw 0.82 nA to
0.48 uA, and the active power is 8.05 to 15.85 mW in the high range (15.85
mW at ss, 85 C with low resistors, where the constant-gm bias gives the
most current). A range change moves the mixer node by at most 504 mV at the
crossings, against 498 mV at ff_hot. The resistor density bench was not run
at the crossings for these sizes.

With the enable latch, `startup` and `wake` ran once more at all nine
corners with both blocks extracted, on the circuits and layout of cfe7595:
`signoff sim benches/crossings.toml startup` with `--corner` naming the
nine, and for wake-up a copy of the `wake` deck that adds a 500 ns off edge
after its last edge, run the same way. Both ramps came back to within 0.01%
of the operating point at every corner. The slowest wake-up was 176.7 ns
(low range, 47 pF, after 2.0 ns off, ff at -40 C and 1.98 V with high
resistors), where the first enable took 155.0 ns, and the next slowest
crossing was ff at 85 C and 1.62 V with high resistors at 133.3 ns. The
table gives those two rows from these runs, the disabled current from the
run on the README's commit, and every other row from the run on cd08f89.

At ff, -40 C, 1.98 V with high resistors the high range's IM3 rose only
1.26 dB per dB between -45 and -40 dBm on cd08f89, and the products at
2 F1 - F2 and 2 F2 - F1 differed by 3.5 dB at -45 dBm, so the `iip3` post
read no intercept there. With both blocks extracted (`signoff sim
signoff/lna.toml iip3 --corner ff_cold_high`, f72f287) the slopes are 2.57
and 2.50 dB per dB, the products differ by 7.2 dB, and the four readings of
the high range lie at -5.77 to -0.94 dBm, above the
-12 dBm limit. The case is new with these sizes, was not analysed further
and is listed in `signoff/pending`. At ff, 85 C, 1.62 V with high
resistors, where the landed sizes read no intercept, IM3 now rises 3.18
dB per dB and the intercept is -7.34 dBm (`doc/failures.rst`, IIP3 at the
fast, hot, low-supply crossing).

## Integration

- `rfin` sits at 0.33 to 0.58 V over the corners and must be AC coupled off
  chip with at most 100 pF. Wake-up is specified with 47 and 100 pF.
- `lna_core` holds its own 300 pF damped supply decap. With it and 0.5 to
  2 nH of bond wire on each rail, the extracted core keeps gain at 15.97 dB
  or more, S11 at -9.10 dB or less and NF at 3.97 dB or less over the
  corners in the high range (`signoff sim signoff/lna.toml rails --at
  lrail=0.5n,1n,2n` on cd08f89), and in both ranges mu stays at least 1.128
  up to 10 GHz and 1.0019 over the whole sweep from 0.5 to 3 nH a rail
  (`stab --at lrail=0.5n,2n,3n`, the same commit). A copy of the core without the decap fell to mu 0.97
  at 1 nH on the schematic, before the low range was added.
- `rfout` must drive a load on the same die and ground, as the mixer is. The
  `stab` bench puts port 2 and the mixer load on chip vss. With port 2 on the
  board ground instead, the output return runs through the vss bond wire,
  and on the schematic mu fell to 0.999 at 0.3 nH a rail and 0.96 at 1 nH
  (ss_hot).
- `en` is a CMOS input. The core and the bias block follow it through a
  latch that keeps them off for at least 8.5 ns (ff_hot) to 17.3 ns
  (ss_cold) once `en` has fallen, so a short low pulse restarts the LNA
  from a whole off time, and a pulse of about 1 ns or less may leave it on
  (`signoff sim signoff/lna.toml reenable`, both blocks extracted). The
  wake-up row covers re-enables after 1.0, 1.5, 2.0, 2.5, 3.0, 20 and 100
  ns off, with `en` from a 1 ns ramp through 100 ohm and from a kit buffer
  (sky130_fd_sc_hd__buf_2 on the chip's rails).
- `low_gain` is a CMOS input, high for the low range, and must not float.
  The tone settles within 6.7 ns of a change either way (`range`), but the
  step in the DC level of `rfout` passes the mixer's coupling capacitor,
  reaches 0.21 to 0.50 V at the mixer node and decays with about 105 ns in
  the bench's 50 pF and 2 kohm. Change range in a receive gap, or give the mixer a
  coupling time constant that suits the receiver. With `en` low the range
  input draws no current and the disabled current is 0.98 uA at ff_hot with
  `low_gain` high (0.80 uA with it low). The LNA wakes in the range that
  `low_gain` selects.

## Getting started

The project needs the `signoff` command, the sign-off tool of this machine
kind, with ngspice and the SKY130 PDK under `PDK_ROOT`. Only a run that
ends in SIGNOFF PASS is signed off. On a fresh machine of this kind, the main
job (the whole LNA at typical over a band) and the tests are:

```
apt-get install -y make tcl8.6 tcllib && make typ BAND=0.3:1.0G
.ci/run
```

`.ci/run` installs the packages that it uses and runs the test command,
`make check`: the tcltest suites (every file in its own tclsh, side by
side), the GDS of both drawn blocks, `signoff run` on each configuration in
`signoff/` with the run time of each bench after it
(`benches/runtimes.tcl`), the datasheet check, and then the pending list.
It ends by printing the time of `make check` and the CPU time of every
process under it. Every transient deck solves with KLU (`wake` with a 1
Tohm shunt on every node, because it stopped on KLU alone once,
`doc/failures.rst`), and each runs the coarsest step that leaves its
figures where a run at half the old step puts them (`doc/failures.rst`, Run
time of continuous integration).

A clean-clone run of `.ci/run` on commit 490e20a, with `CI=true` and
`../shared` beside it, on the idle 8-core machine (the run on 00d4a14
before it passed the same way with an empty HOME), passed the 356 tcltest
cases, ended SIGNOFF PASS on all three configurations (19 of 19 rows and 3
of 3 faults for `lna`, and DRC, LVS, extraction, the block's row and its
layout fault for each of `lna_bias` and `lna_core`) and matched the
datasheet. `make check` took 1263 s, in which the row checks of `signoff
run signoff/lna.toml` took 1038 s and its planted faults 34 s. The times
that the checks of `signoff/lna_bias.toml` print add up to 24 s, and those
of `signoff/lna_core.toml` to 95 s. Every process under `make check` used
136.2 CPU-minutes of user time and 1.9 of system time. The simulation runs,
timed by their folders, are below. Each is one single-threaded ngspice (or,
for `model`, ngspice runs and Icarus in turn), so its wall time is at least
its CPU time, and the ngspice runs of the three configurations took at most
130.0 CPU-minutes.

| Bench | Runs | Seconds |
|---|---|---|
| `wake` | 5 | 3496 |
| `model` | 5 | 1626 |
| `iip3` | 5 | 995 |
| `function` | 5 | 646 |
| `range` | 5 | 410 |
| `noise` (5 corners and 90 mismatch samples) | 95 | 296 |
| `off` | 1 | 104 |
| `startup` | 5 | 84 |
| `ac` and the three planted faults' `ac` runs | 20 | 80 |
| `stab` | 5 | 47 |
| `bias` (`lna_bias.toml`) | 3 | 13 |
| `core` (`lna_core.toml`) | 3 | 6 |
| Total | 157 | 7803 (130.0 min) |

`wake` simulates 8.8 us a corner against 6.8 us before the short re-enables
were added, and it is the longest bench. The same folder times are not a
firm measure: a run of `signoff run signoff/lna.toml` in the working tree
with the circuits of cfe7595, on the same machine with nothing else
running, summed to 163.5 minutes (`wake` 4467 s), so the 150 CPU-minutes
that CI is held to may be exceeded on a slower day. A machine of 2 cores
would need about half the CPU time in wall time, near 80 minutes, within
the 120 minutes that CI is given. It was not run on one.

`make datasheet` also needs gnuplot (`apt-get install -y gnuplot-nox`) for
its plots. It ran in the working tree on the run of cfe7595, and again on
the clean clone of 490e20a after its `.ci/run` and `make model`, where it
left the committed datasheet, plots and ratios record unchanged. Its check,
`tclsh doc/datasheet.tcl --check build/signoff/lna`, runs no simulation and
draws nothing, and fails when `doc/datasheet.md` is not what the last run
gives or when an input of it is absent.

## Make targets

| Target | What it does |
|---|---|
| `typ` | whole LNA at typical, gain, S11 and NF over `BAND` (start:stop, for example `0.3:1.0G`) in both ranges, schematic |
| `corners` | every bench that carries a row at every locked corner (`signoff sim`) |
| `crossings` | the same benches at the locked corners and the four crossings that they leave out, each into `build/signoff/crossings.BENCH` |
| `test` | tcltest suites (`tests/all.tcl`) |
| `gds` | draws every drawn cell (`lna_core`, `lna_bias`) into a folder of its own, `build/layout/CELL/CELL.gds`, without sign-off |
| `layout` | draws every drawn cell afresh, redraws `doc/lna_core.png` and `doc/lna_bias.png` and runs `signoff run` on `signoff/lna_core.toml` and `signoff/lna_bias.toml` (DRC, LVS, extraction, each block's row and its planted layout fault) |
| `post` | `ac` and `noise` on the extracted blocks at every corner |
| `check` | `test`, the GDS, then `signoff run` on each configuration, then the pending list |
| `model` | the `model` bench at every corner, the model's testbench at each corner's parameters (`doc/records/model_check.md`), the linearity sweeps on transistors at tt in each range and the model over the high range's sweep (`doc/records/`), 65 min on an idle 8-core machine (ca351bb), and 56 min on the clean clone of 490e20a, whose records matched the committed ones |
| `datasheet` | runs `ratios` on the schematic into `doc/records/ratios.csv`, then writes `doc/datasheet.md` and its plots from the last `signoff run signoff/lna.toml` (needs gnuplot, `apt-get install -y gnuplot-nox`) |

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `lna_cg`, `lna_cancel`, `lna_combiner`, `lna_enable`, `lna_decap`, `lna_bias`, and the levels `lna_core` and `lna` |
| `layout/` | `lna_core.tcl` and `lna_bias.tcl`, the Magic scripts that draw the two blocks, `draw.tcl` with the drawing procedures they share, and `picture.py` for their PNGs |
| `benches/` | the bench fixture, one ngspice deck a bench, `post/` with the Tcl measurement scripts, the crossings configuration and `runtimes.tcl`, which sums the run time of a sign-off run by bench |
| `model/` | the real-number model `lna.sv` with its parameter list `lna_parameters.svh`, its testbench `lna_check.sv` and drive top `lna_drive.sv`, the model bench (`model.tcl`, `blocks.sp`, `derive.tcl`) and the record scripts of `make model` |
| `signoff/` | the locked limits, `lna.toml` (every row, on the whole LNA), `lna_core.toml` and `lna_bias.toml` (each drawn block alone, kind analog) and `pending` |
| `tests/` | tcltest suites, with the inputs that the project writes in `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet with its generator `datasheet.tcl`, its plots and `records/`, the design review table, the design failure notes, the layout notes and the layout pictures |

## Benches

Every deck feeds the LNA from the corner supply `{vdd}` through the bench
fixture: a 50 ohm source, a 47 pF DC block, a 1 nH bond wire and 150 fF of
pad capacitance to `rfin`, and the mixer load (400 fF in parallel with 2
kohm behind 50 pF) on `rfout`. The source resistor is at the circuit
temperature, so the noise figure is taken as
F = 1 + (inoise^2 - 4 k T Rs) / (4 k 290 Rs). Benches that carry a row read
nets only, so that they run on the extracted blocks.

| Bench | What it measures |
|---|---|
| `ac` | gain from the pad node into the mixer node and S11 at the source, 0.3 to 1.0 GHz in 10 MHz steps, then 0.1 to 3 GHz for the datasheet plot, in each range, with the step at 600 MHz and the low range's flatness |
| `noise` | spot NF at 600 MHz, and NF at 0.3 and 1.0 GHz, in each range |
| `ratios` | design ratio, the ratio that the circuit sets, the null from a test current across M1, and the noise shares (schematic only, no row) |
| `iip3` | two tones at -45 and then -40 dBm each, read over the last beat period after a 150 ns lead-in, in each range, IIP3 by `benches/post/iip3.tcl`, which fails when IM3 does not rise 3 +/- 0.2 dB per dB |
| `function` | enable rises, a 600 MHz tone reaches the mixer load, and the DC points of `rfin`, `n1` and M1's Vds, then the low range's gain from the same run |
| `wake` | enable rises from off and again after seven off times (see Integration), `en` from a 1 ns ramp with the 47 pF DC block and from a kit buffer with 100 pF, in each range, the slowest edge by `benches/post/settle.tcl`, and active power |
| `reenable` | one re-enable after an off time `toff`, from the ramp or the kit buffer, and how long the core and bias block stayed off (no row, `--at toff=... --at buffer=0,1`) |
| `off` | supply current with enable low, over the second half of a 1 us transient, with `low_gain` low and high |
| `startup` | bias reference, the voltage across the beta multiplier's resistor, after a 100 us and a 1 ns supply ramp |
| `stab` | Edwards-Sinsky mu from the pad node to the loaded output, 10 MHz to 100 GHz, with a bond wire on each rail, in each range, with the least mu up to 10 GHz as a figure of its own |
| `range` | `low_gain` toggles both ways with `en` high and a 600 MHz tone applied, the tone's settling at the mixer node and the DC step there, by `benches/post/range.tcl` |
| `rails` | gain, S11 and NF with bond wires on the rails (no row, `--at lrail=...`) |
| `model` | command bench `tclsh model/model.tcl`: block runs set the model's parameters, then the model in Icarus against the transistors' tone gain (`doc/model.rst`) |
| `sweep` | one or two tones at one level for the linearity records of `make model` (no row, `--at level_dbm=... --at tones=1,2 --at low_range=1`) |
| `density` | current per um of width in every poly resistor, fails above 100 uA per um (schematic only, no row) |
| `devices` | thermal noise of a lone poly resistor and gamma of a lone M4, for the noise budget |
| `core` | gain of the extracted core with the bias schematic (`signoff/lna_core.toml`) |
| `bias` | the bias block alone with the core's loads: time from `en` rising until vcg, vbn3 and vbn4 stay within 10 mV of their final values (`signoff/lna_bias.toml`) |

The enable input is CMOS. With `en` low every bias net and every inner net
of the core is held at a rail, and the supply current is leakage only. Every
deck drives `low_gain` from `.param low_range` through 100 ohm.
