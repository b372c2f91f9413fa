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

All values are from the CI run on a clean clone of commit 8a77f60 on 2026-12-22 (`bash .ci/run`, started at 16:04), on the extracted osc_core with the other blocks on their SPICE netlists; doc/results.md holds every row with its limit. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 70 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 70 C). Pulse figures are on bias held for 1 us.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error after a 32 ns search (%) | 1.63 | 2.00 | 0.57 | 1.33 | 1.70 |
| Code kept by the search | 40 | 43 | 30 | 34 | 26 |
| Frequency at code 0 (MHz) | 2772 | 2790 | 2889 | 2956 | 3022 |
| Frequency at code 63 (MHz) | 3813 | 3935 | 4302 | 3872 | 4022 |
| Largest step per code (%) | 0.64 | 0.98 | 0.79 | 0.59 | 0.67 |
| Smallest step per code (%) | 0.41 | 0.22 | 0.52 | 0.32 | 0.36 |
| ON to 80% amplitude, code 0 / 63 (ns) | 0.62 / 0.52 | 0.71 / 0.73 | 0.69 / 0.69 | 0.40 / 0.46 | 0.54 / 0.46 |
| Release to below 10%, code 0 / 63 (ns) | 0.38 / 0.37 | 0.42 / 0.49 | 0.48 / 0.44 | 0.34 / 0.31 | 0.32 / 0.31 |
| Swing into 100 fF per side, code 0 / 63 (Vpp) | 1.84 / 1.51 | 1.90 / 1.42 | 1.60 / 0.94 | 1.67 / 1.48 | 1.49 / 1.28 |
| Correlation of DATA 0 and 1, code 0 / 63 | -0.999 / -0.998 | -0.994 / -0.999 | -0.992 / -0.991 | -0.999 / -0.999 | -0.999 / -0.999 |
| Divider count error, code 0 / 63 (counts) | 1.57 / 0.89 | 0.37 / 0.03 | 0.19 / 1.13 | 1.46 / 0.86 | 0.99 / 0.94 |
| Pulse after a resample from leaked hold (Vpp) | 1.62 | 1.57 | 1.32 | 1.57 | 1.41 |

At tt a 3 ns pulse with its wake-up takes 48.6 pJ at code 0 and 56.0 pJ at code 63, from the ON edge to 1 ns after release. The ring draws 16 times the DAC current in each of its three tails (1.5 to 2.2 mA), and the output, tap and dummy buffers 4.8 mA together. A bias sample draws roughly 0.7 to 0.95 mA, mostly the four copies of the DAC current and the 100 uA buffer bias (added up from the branch currents, not measured in this run), for 8 REFCLK cycles of DAC warm-up and then 48 cycles on a resample or 16 within a search. The standby power at ff_hot, with REFCLK running, the logic idle as mapped kit cells and the bias held, is 4.37 uW. A search with WINDOW = 2 takes 4.14 us from the release of RESET_N to READY (system bench, the same at every corner). In mismatch at tt (eight samples) code 0 lies between 2674 and 2974 MHz and code 63 between 3692 and 4076 MHz, and the largest step is 0.76%.

## Curves

The frequency of each code on held bias, from the tuning bench at each corner (extracted core, same run, drawn by scripts/plots.py):

![Frequency against code](img/tuning.png)

The two BPSK pulses at tt, code 0, from the pulse bench (extracted core, same run):

![Pulses for DATA 0 and DATA 1](img/pulse.png)

## Known limits of this version

Start misses its 0.5 ns row on the extracted core, 0.73 ns at ss_cold code 63 (doc/notes/failure_start_extracted.md). The divider count misses its own 1.5-count row by 0.07 counts at tt code 0. At slow devices, 1.9 V and 0 C, a supply crossing outside the sign-off corners, code 63 reaches only 3534 MHz (doc/notes/crossings.md).5-count row by 0.09 counts at tt code 0. The model and the logic bench are not built yet, and a RESAMPLE late in REFCLK's high phase clips a short first pulse from the gated clock (doc/notes/failure_resample_runt.md). signoff/pending lists each of these with its reason.
