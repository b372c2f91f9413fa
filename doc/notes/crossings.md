# Crossings

The five sign-off corners pair slow devices with the low supply and fast devices with the high one. We ran each block's shortest bench once at the crossings that the specification's ranges also allow: slow devices at 1.9 V (0 and 70 C), fast devices at 1.7 V (0 and 70 C), and the passives against the devices (slow devices with low resistance and capacitance at 1.7 V and 0 C, fast devices with high ones at 1.9 V and 70 C). `make crossings` makes them all and leaves the printed figures in build/crossings. It runs the pulse and divider benches through `signoff sim signoff/pulser.toml BENCH --corner CORNER --at vdd=V --samples 0`, which keeps the corner's process, temperature and passives and changes only the supply, and `sweeps/code_sweep.py` at codes 0 and 63 for the ring, its bias and the output buffer. Every figure here is from the schematic, in the run of 2026-12-22, on the earlier core (the XOR's quad on the ring, eleven load fingers, 12 fF of estimated wiring on each ring node). They have not been rerun on the present extracted core, and signoff/pending lists that.

## Pulse bench (pulse_seq, osc_core, bias_dac, bias_hold)

| Crossing | Start, code 0 / 63 (ns) | Stop (ns) | Swing (Vpp) | Correlation | Energy (pJ) |
|---|---|---|---|---|---|
| ss, 1.9 V, 0 C | 0.42 / 0.38 | 0.26 / 0.29 | 1.67 / 1.44 | -0.961 / -0.950 | 44.0 / 50.7 |
| ss, 1.9 V, 70 C | 0.42 / 0.39 | 0.31 / 0.30 | 1.46 / 1.23 | -0.948 / -0.942 | 44.7 / 51.2 |
| ff, 1.7 V, 70 C | 0.39 / 0.36 | 0.27 / 0.28 | 1.28 / 1.10 | -0.974 / -0.980 | 37.7 / 43.0 |
| ff, 1.7 V, 0 C | 0.40 / 0.35 | 0.27 / 0.22 | 1.46 / 1.29 | -0.979 / -0.979 | 36.1 / 41.5 |

## Divider bench (cml_div2, static_div)

| Crossing | Ring at code 0 / 63 (MHz) | Count error, code 0 / 63 (counts) |
|---|---|---|
| ss, 1.9 V, 0 C | 2821 / 3831 | 0.86 / 0.69 |
| ss, 1.9 V, 70 C | 2897 / 3948 | 0.64 / 0.82 |
| ff, 1.7 V, 70 C | 3168 / 4257 | 1.30 / 0.88 |
| ff, 1.7 V, 0 C | 3031 / 4029 | 1.49 / 0.52 |

## Ring and bias (code sweep, bias live from the DAC)

| Crossing | Code 0 (MHz) | Code 63 (MHz) | Count against pulse, code 0 / 63 (%) | Output, code 0 / 63 (Vpp) |
|---|---|---|---|---|
| ss, 1.9 V, 0 C | 2759 | 3738 | -0.81 / -0.30 | 1.71 / 1.48 |
| ss, 1.9 V, 70 C | 2839 | 3866 | -0.66 / -0.02 | 1.49 / 1.27 |
| ff, 1.7 V, 70 C | 3138 | 4204 | -0.18 / +0.22 | 1.29 / 1.11 |
| ff, 1.7 V, 0 C | 2991 | 3977 | -0.20 / +0.03 | 1.47 / 1.30 |
| ss, low passives, 1.7 V, 0 C | 2927 | 4053 | +0.48 / +0.89 | 1.87 / 1.46 |
| ff, high passives, 1.9 V, 70 C | 3026 | 3990 | -0.35 / -0.07 | 1.22 / 1.12 |

No block stopped working and no row was missed at the crossings, so no row was added. The closest figures are the span at slow devices and 1.9 V, where code 63 reaches 3738 MHz (3670 MHz is the limit, 3780 MHz our schematic target), because the short-channel copies in bias_dac give the tails more current at the higher supply and the ratio tilts toward a larger swing (doc/notes/bias_dac.md), and the divider's count error at fast devices, 1.7 V and 0 C (1.49 counts against the 1.5 of its own row). The count against the pulse frequency reaches +0.89% with slow devices and low passives, because the dump pair's MIM capacitors follow the capacitor corner while the 100 fF test load does not.

Not run at the crossings: the tuning bench over all 64 codes, the whole-circuit system bench (10 to 16 minutes of CPU a run) and the standby bench, whose corner (fast devices, 1.9 V, 70 C) is already a sign-off corner.
