# Datasheet

The pulser is a gated three-stage CML ring oscillator with a BPSK output buffer, a 6-bit load-bias DAC with sample-and-hold, a frequency counter and its own search logic. It finds the code for the 3494.4 MHz channel at power-up, sends pulses of a few nanoseconds on held bias while ON is high, and sleeps with only leakage and a gated reference clock between bursts. Pins and operation are described in the README.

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

All values are from the schematic, in the sign-off run of 2026-12-21 (`signoff run signoff/pulser.toml`); doc/results.md holds every row with its limit. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 70 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 70 C). Pulse figures are on bias held for 1 us.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error after a 32 ns search (%) | 0.85 | 1.07 | 0.78 | 1.57 | 1.74 |
| Frequency at code 0 (MHz) | 2154 | 1641 | 1722 | 3059 | 2883 |
| Frequency at code 63 (MHz) | 4390 | 3953 | 4570 | 4586 | 5134 |
| Largest step per code (%) | 1.36 | 1.55 | 2.04 | 0.99 | 1.23 |
| Smallest step per code (%) | 0.96 | 1.18 | 1.34 | 0.30 | 0.50 |
| ON to 80% amplitude, code 0 / 63 (ns) | 0.66 / 0.54 | 0.85 / 0.68 | 0.83 / 0.67 | 0.53 / 0.45 | 0.54 / 0.46 |
| Release to below 10%, code 0 / 63 (ns) | 0.23 / 0.20 | 0.27 / 0.25 | 0.23 / 0.24 | 0.17 / 0.15 | 0.17 / 0.15 |
| Swing into 100 fF per side, code 0 / 63 (Vpp) | 0.88 / 0.81 | 1.24 / 0.99 | 1.05 / 0.68 | 0.78 / 0.76 | 0.79 / 0.62 |
| Correlation of DATA 0 and 1, code 0 / 63 | -0.998 / -0.993 | -0.997 / -0.996 | -0.998 / -0.986 | -0.997 / -0.990 | -0.998 / -0.969 |
| Divider count error, code 0 / 63 (counts) | 1.12 / 0.85 | 0.43 / 0.90 | 0.51 / 0.11 | 1.08 / 0.95 | 1.59 / 0.92 |

At tt a 3 ns pulse with its wake-up takes 33.6 pJ at code 0 and 40.6 pJ at code 63, from the ON edge to 1 ns after release. The standby power at ff_hot, with REFCLK running, the logic idle as mapped kit cells and the bias held, is 1.99 uW. A search with WINDOW = 2 takes about 6.4 us from the release of RESET_N to READY, mostly the 48-cycle bias samples.

## Curves

The frequency of each code on held bias, from the tuning bench at each corner (schematic, same run, drawn by scripts/plots.py):

![Frequency against code](img/tuning.png)

The two BPSK pulses at tt, code 0, from the pulse bench (schematic, same run):

![Pulses for DATA 0 and DATA 1](img/pulse.png)

## Known limits of this version

The largest code step exceeds 1.5% at the slow corners and in mismatch, start takes longer than 0.5 ns at most corners, and the swing falls below 0.8 Vpp at the fast corners and at the top of the code range. These rows, and the parts not built yet (layout, model, logic bench and flow), are listed with their reasons in signoff/pending.
