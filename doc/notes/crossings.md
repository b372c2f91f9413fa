# Crossings

The five sign-off corners pair slow devices with the low supply and fast devices with the high one. We ran each block's shortest bench once at the crossings that the specification's ranges also allow: slow devices at 1.9 V (0 and 70 C), fast devices at 1.7 V (0 and 70 C), and the passives against the devices (slow devices with low resistance and capacitance at 1.7 V and 0 C, fast devices with high ones at 1.9 V and 70 C). `make crossings` makes them all and leaves the printed figures in build/crossings. It runs the pulse and divider benches through `signoff sim signoff/pulser.toml BENCH --corner CORNER --at vdd=V --samples 0`, which keeps the corner's process, temperature and passives and changes only the supply, and `sweeps/code_sweep.py` at codes 0 and 63 for the ring, its bias and the output buffer.

Every figure here is from the present core, extracted (Magic, capacitance only, one device per finger), with the other blocks on their SPICE netlists, in `make crossings` of 2026-12-22. The divider figures were run again the same day with DIV_EN one cycle ahead of the ring, as the search now drives it (`signoff sim signoff/pulser.toml divider --corner CORNER --at vdd=V --samples 0`). The code sweep was also run at the ss_cold sign-off corner for comparison (`python3 sweeps/code_sweep.py ss_cold --extracted 0 63`).

## Pulse bench (pulse_seq, osc_core, bias_dac, bias_hold)

| Crossing | Start, code 0 / 63 (ns) | Stop (ns) | Swing (Vpp) | Correlation | Energy (pJ) |
|---|---|---|---|---|---|
| ss, 1.9 V, 0 C | 0.66 / 0.55 | 0.38 / 0.36 | 2.02 / 1.68 | -0.997 / -0.999 | 52.1 / 60.4 |
| ss, 1.9 V, 70 C | 0.65 / 0.68 | 0.41 / 0.36 | 1.79 / 1.41 | -0.999 / -0.996 | 53.0 / 60.6 |
| ff, 1.7 V, 70 C | 0.58 / 0.61 | 0.38 / 0.32 | 1.43 / 1.13 | -0.998 / -0.998 | 44.8 / 51.4 |
| ff, 1.7 V, 0 C | 0.59 / 0.51 | 0.39 / 0.37 | 1.77 / 1.46 | -0.998 / -0.998 | 44.3 / 51.2 |

## Divider bench (cml_div2, static_div)

| Crossing | Ring at code 0 / 63 (MHz) | Count error, code 0 / 63 (counts) |
|---|---|---|
| ss, 1.9 V, 0 C | 2595 / 3581 | 1.47 / 1.69 |
| ss, 1.9 V, 70 C | 2674 / 3748 | 1.21 / 1.03 |
| ff, 1.7 V, 70 C | 3156 / 4296 | 1.49 / 0.25 |
| ff, 1.7 V, 0 C | 3006 / 4058 | 0.89 / 1.06 |

With DIV_EN two cycles ahead the same crossings gave 0.77 / 0.54, 0.96 / 0.79, 1.70 / 1.44 and 1.25 / 1.37 counts. The error is mostly the one edge that the divider adds or loses while it pulls in from its free-running state, so it moves by about a count with the phase at which the ring starts.

## Ring and bias (code sweep, bias live from the DAC)

| Crossing | Code 0 (MHz) | Code 63 (MHz) | Count against pulse, code 0 / 63 (%) | Output, code 0 / 63 (Vpp) |
|---|---|---|---|---|
| ss_cold corner, 1.7 V, 0 C | 2757 | 3892 | -1.47 / -1.06 | 1.94 / 1.47 |
| ss, 1.9 V, 0 C | 2555 | 3534 | -1.20 / -0.97 | 2.05 / 1.71 |
| ss, 1.9 V, 70 C | 2641 | 3699 | -1.04 / -0.84 | 1.80 / 1.45 |
| ff, 1.7 V, 70 C | 3111 | 4229 | -0.51 / -0.36 | 1.44 / 1.15 |
| ff, 1.7 V, 0 C | 2967 | 4008 | -0.53 / -0.49 | 1.76 / 1.47 |
| ss, low passives, 1.7 V, 0 C | 2732 | 3866 | -1.01 / -0.78 | 1.97 / 1.49 |
| ff, high passives, 1.9 V, 70 C | 3018 | 4009 | -0.36 / -0.45 | 1.46 / 1.27 |

## What misses

Slow devices at 1.9 V and 0 C miss the span. Code 63 reaches only 3534 MHz there, against the 3670 MHz that the span row asks at the sign-off corners, and 3699 MHz at 70 C. The channel itself stays inside the range, 1.1% below code 63. The ring slows by 9% from 1.7 V to 1.9 V at slow devices, because the short-channel copies in bias_dac that set the tail current carry more at the higher supply by channel-length modulation, so the tails gain on the loads and the swing grows (1.71 Vpp at the output against 1.47 Vpp). The short copies were kept on purpose, since they pull the five corners together (doc/notes/bias_dac.md). This case is not mended, and signoff/pending lists it.

Start misses its 0.5 ns at every crossing, as it does at the sign-off corners (0.68 ns worst, at slow devices, 1.9 V and 70 C, code 63). The divider's count error passes its own 1.5-count row at slow devices, 1.9 V and 0 C, code 63 (1.69 counts). Both rows are already pending at the sign-off corners.

Every other figure passes. Swing stays at 1.13 Vpp or more, stop at 0.41 ns or less, and correlation at -0.996 or lower.

Not run at the crossings: the tuning bench over all 64 codes, the whole-circuit system bench and the standby bench, whose corner (fast devices, 1.9 V, 70 C) is already a sign-off corner.
