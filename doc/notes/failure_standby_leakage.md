# Standby stays above its 4.0 uW budget

The standby bench at ff_hot now feeds the analog blocks and the logic from separate supplies. On the present design it reads 4.43 uW, of which the logic takes 0.08 uW (0.07 uW of leakage and 0.009 uW of REFCLK's own edges at the clock gate) and the analog blocks 4.35 uW (`signoff sim signoff/pulser.toml standby --corner ff_hot`, 650 CPU-s). With the REFCLK net's routed wire added to the bench, the CI run of e10dcd8 reads 4.42 uW, and the host's buffer spends another 2.64 uW charging the REFCLK pin and that wire. The row of 5 uW is met, the plan's budget of 4.0 uW is not.

Almost all of the analog part is the leakage of L=0.15 devices that are off with the whole supply across them. A scratch deck of the analog blocks at ff_hot split it before the DAC change as pulse_seq 2.59 uW, osc_core 1.19 uW and bias_dac 0.56 uW. The DAC alone now draws 1.12 uW in standby (operating point of bias_dac at ff_hot with BIAS_EN low), because its eight tail copies (L=0.15, to match the ring's loads) sit at zero Vgs with VBN parked at VSS. In pulse_seq, 78 um of L=0.15 PMOS drivers are off, and an L=0.15 pfet leaks about 17 nA/um at ff_hot against 0.08 nA/um at L=0.18 (operating points of a single device).

| Attempt | Standby | Start at ss_cold, code 0 / 63 | Kept |
| --- | --- | --- | --- |
| XPTEN2 at W=20 L=0.18 and XPOEN at W=5 L=0.18, tried first | not run | not run at ss_cold; at tt code 0 start 0.632 ns against 0.625 ns, and stop at ss_cold code 63 0.496 ns against 0.492 ns | no |
| RUN pull-up of TAIL_EN (XPTEN2, off the start path) at L=0.18 | about 0.5 uW less by the leakage figures, 4.43 uW in all with the larger DAC | unchanged (0.728 ns at code 63 before the DAC change) | yes |
| XPSETTLED, XPGATE and XPOEN at L=0.18, each 20% wider for the same drive | about 0.6 uW less by the leakage figures | 0.738 / 0.728 ns against 0.709 / 0.699 ns | no |
| high-threshold pfets for XPTEN1, XPTEN2 and XPXOREN (scratch deck) | pulse_seq from 2.59 to 0.64 uW | not run; the hvt pfet drives about 27% less at ss_cold | no |

Every remaining lever costs start, which already misses its row, or the tuning that the copies set, so the budget waits for the rework of the start path.

## After the change of the sequencer and the data steering

The wider steering gates that start needs would have added their own leakage: in operating points at ff_hot of the steering gates alone, the 36 um L=0.15 data buffers leaked 2.1 to 2.2 uW against 1.0 to 1.1 uW for the earlier 12 um ones, and pulse_seq as first rebuilt, with its 40 um OUT_EN driver and its XOR_EN driver at L=0.15, 3.44 uW against 2.07 uW. The data buffers are now 48 um at L=0.18 and so are the off-state drivers of XOR_EN and OUT_EN, which brings the steering gates to 0.01 to 0.10 uW and pulse_seq to 1.93 uW. The standby bench at ff_hot now reads 3.24 uW idle and 3.30 uW with RESET_N held low (analog 3.17 uW, logic 0.069 uW), in the CI run of 745d634 and in a `signoff sim signoff/pulser.toml standby --corner ff_hot` run before it, which meets the plan's 4.0 uW.
