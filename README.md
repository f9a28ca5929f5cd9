# watcg

watcg is a wideband inductorless low-noise amplifier, hard IP on SKY130 for
the receive path of a duty-cycled radio. It covers 0.3 to 1.0 GHz from a
1.62 to 1.98 V supply over -40 to 85 C. A common-gate input stage is matched
to the 50 ohm source, and its channel noise is cancelled by two
common-source transconductors whose currents meet in one load: the noise of
M1 has opposite signs at the input node and at the CG drain, while the
signal has the same sign at both. The cancelling ratio is set by
gm4/gm3 = R1/(Rs || R_B).

```
 50 ohm source, DC block, 1 nH bond wire, 150 fF pad      (bench fixture)
        |
      rfin ----+--------------------------------------+
        |      |                                      |
      R_B   M1 (CG), gate at vcg                   C_c4, R_g4 from vbn4
        |      |                                      |
       vss    n1 -- R1 -- vdd                        M4 (CS, cancelling)
               |                                      |
          C_c3, R_g3 from vbn3 -- M3 (CS) ------------+-- nc -- M5 -- rfout -- RL -- vdd
                                                                        |
                                                   mixer input, 400 fF || 2 kohm (bench)

 lna_bias    beta multiplier and start-up -> vbn3, vbn4, vcg, vcasc
 lna_enable  en -> buffers, precharge pulse with its reset, gate copies,
             power-down pulls and holds
 lna_decap   300 pF supply decap with a 1 ohm damping resistor
```

`lna_core` (the four RF and enable blocks and the decap) is drawn in Magic
and extracted, and `lna_bias` stays a schematic. The layout and its
extraction are described in `doc/layout.rst`.

## Results

The datasheet, `doc/datasheet.md` (`make datasheet`), gives every figure
with its minimum, typical and maximum over the corners, the plots, the
model's parameters by corner and the integration notes. Every figure below
is from `signoff run signoff/lna.toml` (`make check`), with `lna_core`
extracted from its layout (wiring capacitance, junction areas as drawn) and
`lna_bias` simulated from its schematic, unless a row says otherwise. The
model row compares the real-number model, with each corner's parameters
from its own block runs, against the transistors. The worst value over the five locked corners is given,
except where a row names fewer corners. The margin is the distance to the
limit of the specification.

| Row | Limit | Result | Worst corner | Margin | Netlist |
|---|---|---|---|---|---|
| Gain, pad node to mixer load, 0.3 to 1.0 GHz | at least 12 dB | 15.70 dB | ss_cold | 3.70 dB | extracted core |
| S11 at the source, 0.3 to 1.0 GHz | at most -8 dB | -8.73 dB | ss_hot | 0.73 dB | extracted core |
| Spot NF at 600 MHz | at most 4.5 dB | 4.10 dB | ss_hot | 0.40 dB | extracted core |
| Spot NF, 30 mismatch samples at tt | at most 4.5 dB | 3.78 dB | tt, sample 26 | 0.72 dB | extracted core |
| IIP3, tones at 500 and 510 MHz, -45 and -40 dBm | at least -12 dBm | -6.92 dBm | tt | 5.08 dB | extracted core |
| Wake-up to within 1 dB of final gain, four enables, 47 and 100 pF | at most 200 ns | 161.7 ns | ss_cold | 38.3 ns | extracted core |
| Disabled supply current | at most 2 uA | 0.68 uA | ff_hot | 1.32 uA | extracted core |
| Active power | at most 12 mW | 11.48 mW | tt | 0.52 mW | extracted core |
| Function, whole LNA in transient at tt | at least 12 dB | 18.43 dB | tt | 6.43 dB | extracted core |
| Function at every corner | at least 12 dB | 16.87 dB | ss_cold | 4.87 dB | extracted core |
| Stability, least mu 10 MHz to 100 GHz, 1 nH a rail | at least 1 | 1.0022 | ss_cold (100 GHz) | 0.0022 | extracted core |
| Bias start-up, slow and fast supply ramp | 95 to 105% | 100% | all | 5% | bias schematic |
| Model gain against transistors, 600 MHz tone at -30 dBm | at most 0.5 dB | 0.039 dB | ss_cold | 0.461 dB | model against extracted core |
| NF stretch at tt | 3.5 dB | 3.54 dB (missed) | tt | -0.04 dB | extracted core |
| IIP3 stretch at tt | -6 dBm | -6.92 dBm (missed) | tt | -0.92 dB | extracted core |

The least mu sits at the end of the sweep, where it tends to 1 because the
devices have no power gain left (Mason's U is below 1 from about 13 GHz).
The specification states IIP3 on the schematic. Here it is taken on the
extracted core, which is the harder case.

Both runs end SIGNOFF PASS: `signoff run signoff/lna.toml` (every row and
its two planted circuit faults) and `signoff run signoff/lna_core.toml` (the
drawn core alone, DRC, LVS, its own gain row and the planted layout fault).
`signoff/pending`, which `make check` prints at the end, is empty. The two
stretch rows are printed and gate nothing.

The model's gain agrees with the transistors within 0.04 dB at every
corner. Over an input sweep at tt (`make model`) it keeps the gain and IIP3
of the transistors to about -25 dBm per tone, and being a cubic it
compresses 1 dB near -16 dBm where the transistors reach -11.2 dBm
(`doc/records/model_linearity.md`, `doc/model.rst`).

### Noise figure across the band

The row is the spot figure at 600 MHz. The `noise` bench also prints the
band edges, and M4's gate resistance, which neither the kit model nor a
capacitance-only extraction sees, adds 0.05 to 0.09 dB. The gate
resistance is an estimate from the drawn fingers and contacts (1.2 ohm), and
the figures with it come from a hand run of the extracted `noise` decks of
`make crossings` with that resistance in series with the M4 gates
(`doc/layout.rst`).

| Corner | NF at 0.3 GHz | NF at 0.6 GHz | NF at 1.0 GHz | NF at 0.6 GHz with gate resistance |
|---|---|---|---|---|
| tt | 3.63 dB | 3.54 dB | 3.77 dB | 3.61 dB |
| ss_cold | 3.26 dB | 3.25 dB | 3.56 dB | 3.30 dB |
| ss_hot | 4.05 dB | 4.10 dB | 4.50 dB | 4.16 dB |
| ff_hot_low | 4.24 dB | 4.07 dB | 4.25 dB | 4.15 dB |
| ff_hot | 4.10 dB | 3.85 dB | 3.99 dB | 3.94 dB |

At 1.0 GHz and ss_hot the noise figure reaches 4.50 dB, where the
specification binds only the spot figure at 600 MHz.

### Supply current and power

Taken by `wake` once the last enable has settled, with the input tone
applied.

| Corner | Supply | Current | Power |
|---|---|---|---|
| tt | 1.80 V | 6.38 mA | 11.48 mW |
| ss_cold | 1.62 V | 3.58 mA | 5.80 mW |
| ss_hot | 1.62 V | 5.80 mA | 9.40 mW |
| ff_hot_low | 1.62 V | 9.16 mA | 14.83 mW |
| ff_hot | 1.98 V | 10.89 mA | 21.56 mW |

The constant-gm bias holds gm R constant, so the current spreads by three
to one over the corners. Every poly resistor stays at or under 100 uA per
um of width at its worst corner and crossing (R1 at 98 uA per um at
ff_hot, `signoff sim benches/crossings.toml density --schematic`).

### Cancelling ratio

At tt the design ratio R1/(Rs || R_B) is 11.85. The ratio that the circuit
sets, gm4 |v(g4)/v(rfin)| over gm3 |v(g3)/v(n1)|, is 12.50, and the null
that M1's noise needs, from a test current across M1, is 11.78 at -0.07
degrees. M1 makes 0.12% of the output noise. These come from `signoff sim
signoff/lna.toml ratios --schematic`, because they read device probes, which
the extracted core renumbers. Over the corners the null moves with the poly
resistors (10.7 to 13.2) and the set ratio with the devices (11.3 to 12.9),
and M1's share stays under 0.9%.

### Crossings

`make crossings` (a hand run outside CI, on the extracted core) adds ss at
-40 C and 85 C against low resistors, ff at 85 C and 1.62 V against high
resistors, and ff at -40 C and 1.98 V. Every row is met there too. The
smallest margins over all nine corners are S11 at -8.73 dB (ss_hot) and
-8.75 dB (ff, 85 C, 1.62 V, high resistors), NF at 4.17 dB and M1's Vds at
0.42 V (ss, 85 C, low resistors), gain at 15.42 dB (ff, 85 C, 1.62 V, high
resistors) and wake-up at 161.7 ns (ss_cold). A design-time run of 30
mismatch samples at ff_hot_low (`signoff sim signoff/lna.toml noise --corner
ff_hot_low --samples 30`, not a row) gave 3.98 to 4.22 dB.

## Integration

- `rfin` sits at 0.32 to 0.61 V over the corners and must be AC coupled off
  chip with at most 100 pF. Wake-up is specified with 47 and 100 pF.
- `lna_core` holds its own 300 pF damped supply decap. With it and 0.5 to
  2 nH of bond wire on each rail, the extracted core keeps gain at 15.74 dB
  or more, S11 at -8.71 dB or less and NF at 4.12 dB or less over the
  corners (`signoff sim signoff/lna.toml rails --at lrail=0.5n,1n,2n`), and
  mu stays at least 1.0022 up to 3 nH a rail (`stab --at
  lrail=0.5n,2n,3n`). A copy of the core without the decap fell to mu 0.97
  at 1 nH on the schematic.
- `rfout` must drive a load on the same die and ground, as the mixer is. The
  `stab` bench puts port 2 and the mixer load on chip vss. With port 2 on the
  board ground instead, the output return runs through the vss bond wire,
  and on the schematic mu fell to 0.999 at 0.3 nH a rail and 0.96 at 1 nH
  (ss_hot).
- `en` is a CMOS input. The `wake` row covers off times of 20, 100 and 500
  ns, and a hand run on the schematic with 2, 5 and 10 ns off settled
  within 177 ns. Shorter off times were not run.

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
`make check`: the tcltest suites, the GDS of the core, `signoff run` on each
configuration in `signoff/`, the datasheet check, and then the pending list. On a clean clone
`make check` inside `.ci/run` took 595 s of wall time on 8 cores, against a
target of 30 minutes. It was not timed on a machine with fewer cores.

`make datasheet` also needs gnuplot (`apt-get install -y gnuplot-nox`) for
its plots. Its check, `tclsh doc/datasheet.tcl --check build/signoff/lna`,
runs no simulation and draws nothing, and fails when `doc/datasheet.md` is not
what the last run gives or when an input of it is absent.

## Make targets

| Target | What it does |
|---|---|
| `typ` | whole LNA at typical, gain, S11 and NF over `BAND` (start:stop, for example `0.3:1.0G`), schematic |
| `corners` | every bench that carries a row at every locked corner (`signoff sim`) |
| `crossings` | the same benches at the locked corners and four crossings that they leave out |
| `test` | tcltest suites (`tests/all.tcl`) |
| `layout` | draws `lna_core` into `build/layout/`, redraws `doc/lna_core.png` and runs `signoff run signoff/lna_core.toml` (DRC, LVS, extraction, its row) |
| `post` | `ac` and `noise` on the extracted core at every corner |
| `check` | `test`, the GDS, then `signoff run` on each configuration, then the pending list |
| `model` | the `model` bench at every corner, the model's testbench at each corner's parameters (`doc/records/model_check.md`), the linearity sweep on transistors at tt and the model over the same sweep (`doc/records/`), about 22 min on 8 cores |
| `datasheet` | runs `ratios` on the schematic into `doc/records/ratios.csv`, then writes `doc/datasheet.md` and its plots from the last `signoff run signoff/lna.toml` (needs gnuplot, `apt-get install -y gnuplot-nox`) |

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `lna_cg`, `lna_cancel`, `lna_combiner`, `lna_enable`, `lna_decap`, `lna_bias`, and the levels `lna_core` and `lna` |
| `layout/` | `lna_core.tcl`, the Magic script that draws the core, and `picture.py` for its PNG |
| `benches/` | the bench fixture, one ngspice deck a bench, `post/` with the Tcl measurement scripts, and the crossings configuration |
| `model/` | the real-number model `lna.sv`, its testbench `lna_check.sv` and drive top `lna_drive.sv`, the model bench (`model.tcl`, `blocks.sp`, `derive.tcl`) and the record scripts of `make model` |
| `signoff/` | the locked limits, `lna.toml` (every row, on the whole LNA), `lna_core.toml` (the drawn core, kind analog) and `pending` |
| `tests/` | tcltest suites, with the inputs that the project writes in `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet with its generator `datasheet.tcl`, its plots and `records/`, the design review table, the design failure notes, the drawn-core notes and the layout picture |

## Benches

Every deck feeds the LNA from the corner supply `{vdd}` through the bench
fixture: a 50 ohm source, a 47 pF DC block, a 1 nH bond wire and 150 fF of
pad capacitance to `rfin`, and the mixer load (400 fF in parallel with 2
kohm behind 50 pF) on `rfout`. The source resistor is at the circuit
temperature, so the noise figure is taken as
F = 1 + (inoise^2 - 4 k T Rs) / (4 k 290 Rs). Benches that carry a row read
nets only, so that they run on the extracted core.

| Bench | What it measures |
|---|---|
| `ac` | gain from the pad node into the mixer node and S11 at the source, 0.3 to 1.0 GHz in 10 MHz steps, then 0.1 to 3 GHz for the datasheet plot |
| `noise` | spot NF at 600 MHz, and NF at 0.3 and 1.0 GHz |
| `ratios` | design ratio, the ratio that the circuit sets, the null from a test current across M1, and the noise shares (schematic only, no row) |
| `iip3` | two tones at -45 and then -40 dBm each, after five R_g4 C_c4 constants, IIP3 by `benches/post/iip3.tcl`, which fails when IM3 does not rise 3 +/- 0.2 dB per dB |
| `function` | enable rises, a 600 MHz tone reaches the mixer load, and the DC points of `rfin`, `n1` and M1's Vds |
| `wake` | enable rises from off and again after 20, 100 and 500 ns off, with 47 and 100 pF DC blocks, the slowest edge by `benches/post/settle.tcl`, and active power |
| `off` | supply current with enable low, from a 2 us transient |
| `startup` | bias reference current after a 100 us and a 1 ns supply ramp |
| `stab` | Edwards-Sinsky mu from the pad node to the loaded output, 10 MHz to 100 GHz, with a bond wire on each rail |
| `rails` | gain, S11 and NF with bond wires on the rails (no row, `--at lrail=...`) |
| `model` | command bench `tclsh model/model.tcl`: block runs set the model's parameters, then the model in Icarus against the transistors' tone gain (`doc/model.rst`) |
| `sweep` | one or two tones at one level for the linearity records of `make model` (no row, `--at level_dbm=... --at tones=1,2`) |
| `density` | current per um of width in every poly resistor, fails above 100 uA per um (schematic only, no row) |
| `devices` | thermal noise of a lone poly resistor and gamma of a lone M4, for the noise budget |
| `core` | gain of the extracted core with the bias schematic (`signoff/lna_core.toml`) |

The enable input is CMOS. With `en` low every bias net and every inner net
of the core is held at a rail, and the supply current is leakage only.
