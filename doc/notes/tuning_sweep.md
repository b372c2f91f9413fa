# Tuning sweep

The ring's frequency is set by how hard its loads pull up against its tails. In the first cut the tails were fixed at 1.2 mA and only the loads followed the DAC, so each load was weaker than its tail, the on side of a stage fell into the input pair's triode region, and the frequency depended on the short-channel PMOS output and the NMOS triode, which ss and ff move apart. The channel needed 47 uA of DAC current at ff_cold and 81 uA at ss_cold, and no 6-bit DAC could keep every step under 1.5% over that spread.

Before drawing a new bias we swept frequency and output swing against tail current at the five corners for each candidate, with ideal bias sources and the present ring, XOR and buffers. `make sweeps` runs every sweep in this note (about 15 CPU-minutes) and writes the tables to build/sweeps/tables.md.

| Candidate | What sets the load | Result |
| --- | --- | --- |
| ratio R | a diode-connected load carrying R times the tail current, so the load saturates at R times the tail at every corner | tracks well, keeps a large swing below R = 1 |
| swing S | an ideal amplifier and a replica half-stage that hold the load's drop at S times VDD (replica-feedback biasing) | tracks best, but the ring stops above about 1 mA at S = 0.33, and where it runs the XOR gives well under 0.8 Vpp (failure_fixed_swing_loop.md) |

We took the ratio candidate. A lower ratio gives more swing and spreads the corners further apart, and a higher one the reverse, so the ratio was set near 0.7 with the drawn bias chain in place: the ring load is ten fingers of W=3 L=0.15, the DAC current flows through four such fingers at the current density of one, and eight more fingers copy it into two diodes of three tail fingers for the twelve-finger tails (doc/notes/bias_dac.md). The copies' channel-length modulation tilts the ratio with the supply, which pulls the corners together further (failure_long_copy.md).

## Candidates

Ratio 0.6, with each cell the ring frequency in MHz and the output swing in Vpp, and none where the ring made fewer than nine cycles between 2 and 6 ns (under about 2.2 GHz, or no oscillation):

| Tail current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.8m | none | none | none | 2292 / 1.59 | 2101 / 1.62 |
| 1.0m | none | none | none | 2549 / 1.64 | 2384 / 1.64 |
| 1.2m | 2220 / 2.08 | none | 2074 / 1.97 | 2773 / 1.69 | 2645 / 1.65 |
| 1.4m | 2438 / 2.08 | 2181 / 2.42 | 2366 / 1.92 | 2973 / 1.72 | 2890 / 1.65 |
| 1.6m | 2653 / 2.06 | 2431 / 2.38 | 2704 / 1.85 | 3160 / 1.75 | 3120 / 1.64 |
| 1.8m | 2875 / 2.04 | 2706 / 2.33 | 3095 / 1.74 | 3339 / 1.77 | 3341 / 1.63 |
| 2.0m | 3109 / 2.01 | 3017 / 2.26 | 3498 / 1.63 | 3516 / 1.77 | 3558 / 1.61 |

Ratio 0.75:

| Tail current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.8m | 2093 / 2.14 | none | 2116 / 1.96 | 2432 / 1.74 | 2423 / 1.59 |
| 1.0m | 2479 / 2.10 | 2336 / 2.38 | 2528 / 1.86 | 2761 / 1.79 | 2836 / 1.58 |
| 1.2m | 2847 / 2.04 | 2709 / 2.30 | 2935 / 1.75 | 3085 / 1.79 | 3223 / 1.56 |
| 1.4m | 3202 / 1.98 | 3074 / 2.22 | 3369 / 1.61 | 3407 / 1.76 | 3589 / 1.53 |
| 1.6m | 3550 / 1.91 | 3445 / 2.11 | 3862 / 1.43 | 3722 / 1.73 | 3940 / 1.50 |
| 1.8m | 3901 / 1.83 | 3853 / 1.98 | 4429 / 1.20 | 4031 / 1.70 | 4281 / 1.45 |
| 2.0m | 4258 / 1.74 | 4317 / 1.81 | 5095 / 0.89 | 4334 / 1.66 | 4618 / 1.41 |

Ratio 0.9:

| Tail current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.8m | 2591 / 1.90 | 2523 / 2.15 | 2838 / 1.48 | 2687 / 1.69 | 2891 / 1.33 |
| 1.0m | 3125 / 1.80 | 3073 / 2.01 | 3428 / 1.31 | 3175 / 1.66 | 3444 / 1.28 |
| 1.2m | 3633 / 1.69 | 3608 / 1.85 | 4014 / 1.12 | 3651 / 1.62 | 3962 / 1.24 |
| 1.4m | 4122 / 1.57 | 4144 / 1.68 | 4648 / 0.88 | 4112 / 1.56 | 4452 / 1.18 |
| 1.6m | 4600 / 1.45 | 4694 / 1.48 | 5423 / 0.39 | 4557 / 1.50 | 4918 / 1.12 |
| 1.8m | 5074 / 1.33 | 5287 / 1.25 | 5671 / 0.00 | 4987 / 1.44 | 5371 / 1.05 |
| 2.0m | 5564 / 1.19 | 5998 / 0.92 | none | 5405 / 1.37 | 5820 / 0.97 |

Swing 0.33 (an output swing near zero means the ring had stopped):

| Tail current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.8m | 4794 / 0.34 | 4854 / 0.11 | 4291 / 0.00 | 4541 / 0.68 | 4538 / 0.42 |
| 1.0m | 5499 / 0.02 | 5343 / 0.00 | none | 5589 / 0.51 | 5425 / 0.07 |
| 1.2m | 5867 / 0.00 | 5590 / 0.00 | none | 6603 / 0.19 | 5852 / 0.00 |
| 1.4m | none | none | none | 7042 / 0.00 | none |
| 1.6m | none | none | none | none | none |
| 1.8m | none | none | none | none | none |
| 2.0m | none | none | none | none | none |

## The drawn bias

`python3 sweeps/code_sweep.py CORNER --extracted` runs the pulser's own bias chain and the extracted core at a few codes, with the bias live from the DAC and 100 fF per output side. The pulse frequency is taken from ring1 while ON is high, and the count frequency while RUN alone holds the tails on, as in a search, 20 ns after the pulse. Each cell gives the pulse frequency in MHz, the count against the pulse frequency in percent and the output swing in Vpp.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 2736 / -0.62 / 1.85 | 2745 / -1.25 / 1.95 | 2855 / -1.01 / 1.65 | 2950 / -0.11 / 1.65 | 3012 / -0.18 / 1.48 |
| 1 | 2753 / -0.60 / 1.85 | 2764 / -1.22 / 1.95 | 2878 / -1.05 / 1.64 | 2965 / -0.10 / 1.65 | 3029 / -0.18 / 1.48 |
| 31 | 3308 / -0.54 / 1.67 | 3361 / -1.05 / 1.69 | 3578 / -0.79 / 1.32 | 3429 / -0.02 / 1.56 | 3544 / -0.18 / 1.38 |
| 32 | 3327 / -0.59 / 1.67 | 3380 / -1.06 / 1.68 | 3600 / -0.74 / 1.31 | 3446 / -0.03 / 1.56 | 3562 / -0.20 / 1.37 |
| 62 | 3872 / -0.45 / 1.50 | 4004 / -0.83 / 1.43 | 4420 / -0.48 / 0.92 | 3922 / 0.10 / 1.46 | 4089 / -0.13 / 1.27 |
| 63 | 3891 / -0.46 / 1.49 | 4026 / -0.85 / 1.42 | 4449 / -0.54 / 0.90 | 3940 / 0.04 / 1.45 | 4107 / -0.17 / 1.26 |

On the present design the tuning bench finds the channel at codes 26 (ss_hot) to 39 (tt), so the channel's current is 116 to 126 uA for each replica finger, within a ratio of about 1.09. The first sweep of this section, on the schematic core with 11 load fingers and 12 fF of estimated wiring, put the channel at 91 to 102 uA and d ln f / d ln I between about 0.67 (ff_cold) and 0.95 (ss_hot). The tuning bench gives the present picture on held bias for all 64 codes (doc/results.md).

The candidates above come from schematic simulations with ideal bias sources; the code sweep comes from the extracted core with the drawn bias chain on its schematic.
