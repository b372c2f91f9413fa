# Tuning sweep

The load bias comes from a diode-connected replica, one pfet_01v8 with w=3 l=0.15 nf=1. That is one finger of a ring load (w=36 nf=12), so the replica is 1/12 of a load device. The DAC sinks I_dac from VBP to VSS. We chose a single 3 um finger because the kit bins narrower PMOS separately. A 2 um replica made of 1 um fingers let ff_cold run 14% faster than ss for the same current.

The sweep runs the ring continuously (GATE and TAIL_EN high, OUT_EN high, DATA high) with ideal bias: 20 uA into the unit diode, I_dac into the replica, and 1 uF on both nodes. The frequency is read from six periods of the stage 2 zero crossings, starting at the third. The testbench was an exploration script outside the repository, and each point took 10 to 15 s of CPU. "stops" means that the ring no longer oscillates because the load is too strong for a loop gain of 2.

| I_dac (uA) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 40 | 2161 | 1658 | 1665 | 3277 | 3021 |
| 50 | 2458 | 1973 | 2017 | 3579 | 3297 |
| 55 | 2617 | 2151 | 2222 | 3691 | 3414 |
| 60 | 2790 | 2349 | 2455 | 3779 | 3547 |
| 65 | 2983 | 2571 | 2723 | 3859 | 3722 |
| 70 | 3199 | 2821 | 3035 | 3953 | 3944 |
| 75 | 3446 | 3106 | 3403 | 4084 | 4217 |
| 80 | 3730 | 3433 | 3783 | 4262 | 4540 |
| 85 | 4063 | 3811 | 4147 | 4487 | 4875 |
| 90 | 4410 | 4166 | 4578 | 4761 | 5182 |
| 100 | 5098 | 4996 | 5576 | 5325 | 5895 |
| 110 | 5957 | 5977 | stops | 5964 | 6770 |
| 120 | 6938 | 7106 | stops | 6750 | stops |

All frequencies are in MHz. 3494.4 MHz needs 47.3 uA at ff_cold, 58.0 uA at ff_hot, 75.9 uA at tt, 76.2 uA at ss_hot and 80.8 uA at ss_cold. The corners spread wider than a 63-step span with steps under 1.1% can cover. At low current the ff loads saturate and the frequency hardly moves, because it is then set by the NMOS tails, which the PMOS replica does not track.

| Plan | Offset | Unit | tt code 0 / 63 (MHz) | Corners that cover 3320 to 3670 MHz | Largest step |
|---|---|---|---|---|---|
| A (chosen) | 40 uA (160 LSB of 0.25 uA) | 0.75 uA | 2162 / 4216 | all five | 1.7% at ss_hot, 1.6% at ss_cold |
| B | 63 uA | 0.38 uA | 2905 / 4194 | tt, ss_cold, ss_hot | 0.9% |

We chose plan A because the calibration must reach 3494.4 MHz at every corner. bias_dac builds it as 54 LSB of about 0.75 uA (41 uA at code 0, 88 uA at code 63). Its steps are larger than 1.1% at tt (1.3%) and at the ss corners, so this remains open. A 7-bit search with a 0.375 uA unit from 40 uA would meet both limits (about 0.9% per step).

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
