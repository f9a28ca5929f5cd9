| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain from the input pad node into the mixer load, least value over 0.3 to 1.0 GHz (extracted core) | at least 12 | 15.699 | dB | ss_cold | 15.699 | 17.747 | met on the schematic |
| spot noise figure at 600 MHz over fixed-seed mismatch samples at the typical corner | at most 4.5 | 3.7805 | dB | tt sample 2 | 3.384 | 3.7805 | met on the schematic |
| supply current with enable low, from a transient | at most 2 | 0.68033 | uA | ff_hot | 0.68033 | 0.68033 | met on the schematic |
| least Edwards-Sinsky mu of the two-port from the pad node to the loaded output | at least 1 | 1.0022 |  | ss_cold | 1.0022 | 1.0042 | met on the schematic |
| magnitude of the real-number model's gain at 600 MHz less the transistors' gain at the same corner | at most 0.5 |  | dB |  |  |  | not measured |
| nf_stretch | at most 3.5 | 3.5355 | dB | tt | 3.5355 | 3.5355 | missed on the schematic (stretch) |
