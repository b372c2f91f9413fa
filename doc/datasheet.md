# Datasheet

The pulser is a gated three-stage CML ring oscillator with a BPSK output buffer, a 6-bit DAC that sets the ring's tails and loads together, a sample-and-hold for the bias, a frequency counter and its own search logic. It finds the code for the 3494.4 MHz channel at power-up, sends pulses of a few nanoseconds on held bias while ON is high, and sleeps with only leakage and a gated reference clock between bursts. Pins and operation are described in the README.

## Conditions

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| IREF | 20 uA into the pin, from a PMOS mirror on VDD |
| REFCLK | 62.5 MHz |
| Output load | 100 fF per side (the pulse driver's input) |
| Hold time of the sampled bias | up to 1 us before a pulse |

## Characteristics by corner

All values are from the schematic, in the sign-off run of 2026-12-22 (`make signoff`); doc/results.md holds every row with its limit. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 70 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 70 C). Pulse figures are on bias held for 1 us. The osc_core in these runs is the schematic with 12 fF of estimated wiring on each ring node, not the drawn core (see Known limits).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error after a 32 ns search (%) | 2.28 | 0.08 | 0.55 | 1.52 | 1.54 |
| Code kept by the search | 34 | 28 | 20 | 35 | 28 |
| Frequency at code 0 (MHz) | 2863 | 2978 | 3092 | 2974 | 3017 |
| Frequency at code 63 (MHz) | 3875 | 4116 | 4362 | 3835 | 3984 |
| Largest step per code (%) | 0.58 | 0.65 | 0.64 | 0.49 | 0.55 |
| Smallest step per code (%) | 0.41 | 0.36 | 0.38 | 0.35 | 0.40 |
| ON to 80% amplitude, code 0 / 63 (ns) | 0.41 / 0.37 | 0.50 / 0.44 | 0.48 / 0.44 | 0.35 / 0.31 | 0.35 / 0.32 |
| Release to below 10%, code 0 / 63 (ns) | 0.29 / 0.28 | 0.34 / 0.35 | 0.36 / 0.34 | 0.24 / 0.23 | 0.24 / 0.24 |
| Swing into 100 fF per side, code 0 / 63 (Vpp) | 1.52 / 1.32 | 1.78 / 1.35 | 1.34 / 0.89 | 1.27 / 1.20 | 1.23 / 1.13 |
| Correlation of DATA 0 and 1, code 0 / 63 | -0.952 / -0.964 | -0.974 / -0.960 | -0.964 / -0.957 | -0.984 / -0.976 | -0.981 / -0.964 |
| Divider count error, code 0 / 63 (counts) | 1.40 / 1.03 | 0.87 / 1.45 | 0.21 / 1.27 | 1.10 / 1.34 | 1.52 / 0.92 |
| Pulse after a resample from leaked hold (Vpp) | 1.41 | 1.58 | 1.23 | 1.25 | 1.20 |

At tt a 3 ns pulse with its wake-up takes 40.5 pJ at code 0 and 46.5 pJ at code 63, from the ON edge to 1 ns after release. The ring draws 16 times the DAC current in each of its three tails (1.3 to 1.8 mA), and the output, tap and dummy buffers 4 mA together. A bias sample draws 0.45 to 0.65 mA for 48 REFCLK cycles, mostly the four copies of the DAC current. The standby power at ff_hot, with REFCLK running, the logic idle as mapped kit cells and the bias held, is 3.67 uW. A search with WINDOW = 2 takes about 6.4 us from the release of RESET_N to READY, mostly the 48-cycle bias samples. In mismatch at tt (eight samples) code 0 lies between 2768 and 3022 MHz and code 63 between 3792 and 4072 MHz, and the largest step is 0.80%.

## Curves

The frequency of each code on held bias, from the tuning bench at each corner (schematic, same run, drawn by scripts/plots.py):

![Frequency against code](img/tuning.png)

The two BPSK pulses at tt, code 0, from the pulse bench (schematic, same run):

![Pulses for DATA 0 and DATA 1](img/pulse.png)

## Known limits of this version

The drawn osc_core passes DRC and LVS, but extracted it runs about 23% slower than the schematic, so the rows that the specification marks extracted are still judged on the schematic. The divider count misses its own 1.5-count row by 0.02 counts at ff_hot code 0. The model, the logic bench and the flow are not built yet. signoff/pending lists each of these with its reason.
