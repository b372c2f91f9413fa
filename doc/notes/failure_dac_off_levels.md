# The DAC's PMOS gates floated between the pulses of a burst

With BIAS_EN low, bias_dac pulled VBR, VBN, VBX and dac_gate to VSS, but nothing drove VBP or the gates of its two PMOS mirrors (mirror and buffer_mirror). When BIAS_EN fell at the end of a resample, VBP was left at its sampled value and rose only on the replica's subthreshold current, to 1.56 V 0.1 us later and 1.80 V after 1 us at ff_hot (burst bench). The mirror gates rose more slowly still: in the exploration deck below, the gate mirror was at 1.36 V 40 us after BIAS_EN fell, and the pulser still drew 5.1 uW at 20 us. Until then the eight L=0.15 tail copies on VBP drew current into VBN, which was parked at VSS, and the mirror sources did the same into dac_gate and VBX. The same held after power-up with RESET_N low, where VBP starts from 0 V.

The standby bench did not see it, because it starts from an operating point with BIAS_EN already low, where VBP sits at VDD. It reads the state that the chip reaches long after a resample. The burst bench now starts two REFCLK cycles before the end of a resample and reads the power from 0.1 to 1 us after BIAS_EN falls, and the powerup bench ramps the supplies with RESET_N held low and reads the same window after the ramp. Both have rows of 5 uW at ff_hot.

The fix is three W=0.42 L=0.5 pfets from VDD with their gates on BIAS_EN, on VBP and on both mirror gates, so every PMOS gate of the DAC is at VDD while BIAS_EN is low. They are off during the sample.

| Run at ff_hot, logic as routed cells (uW) | Before | After |
| --- | --- | --- |
| burst bench, 0.1 to 1 us after BIAS_EN falls | 11.18 | 3.21 |
| powerup bench, 0.1 to 1 us after the ramp | 8.58 | 3.83 |
| standby deck with the whole resample through the logic, idle from the operating point, 100 to 196 ns | 3.24 | 3.14 |
| the same run, 0.1 to 1 us after BIAS_EN falls | 11.18 | 3.20 |
| the same run, RESET_N asserted 1.04 us after BIAS_EN fell, 60 to 156 ns later | 5.22 | 3.20 |

The before column is bias_dac as of commit 9c6932f, the after column the present one. The runs are `signoff sim signoff/pulser.toml BENCH --corner ff_hot` on the extracted core. The deck with the whole resample was a version of the standby bench in which RESAMPLE rose at 200 ns and the logic ran the 56 cycles itself. It took 1,508 CPU-s. It agrees with the burst bench within 0.3% before and after the fix, so the burst bench's start from the sample's operating point stands for the 56 cycles of warm-up and sample. The held reset after power-up stays 0.6 uW above a reset after a resample over its first microsecond. A rerun of the powerup deck at ff_hot with more nodes saved (3.84 uW for the row) shows that this excess is not the DAC's. VBP, mirror and buffer_mirror are within 1 mV of VDD and VBN_H, VBX_H within 15 mV of VSS from 150 ns on, while the analog supply, averaged over 16 ns, falls from 6.3 uW at 150 ns to 4.5 uW at 300 ns, 3.1 uW at 800 ns and 3.05 uW at 1 us. Which block settles in that time was not traced, since the deck has one analog supply.

Attempts, in an exploration deck of pulser_analog alone at ff_hot (extracted core, code 36, BIAS_EN and SAMPLE from kit buf_1 cells, no logic), over 0.1 to 1 us after BIAS_EN falls:

| Design | Power (uW) | mirror, buffer_mirror 1 us after BIAS_EN falls (V) |
| --- | --- | --- |
| no pull-up | 11.37 | 1.17, 1.27 |
| pull-up on VBP alone | 4.05 | 1.17, 1.27 |
| pull-ups on both mirror gates alone | 9.92 | 1.90, 1.90 |
| pull-ups on VBP and both mirror gates (kept) | 3.16 | 1.90, 1.90 |

The same deck at the other corners read 3.20, 1.94, 3.01 and 8.62 uW without the pull-ups (tt, ss_cold, ss_hot, ff_cold) and 0.08, 0.07, 0.18 and 0.13 uW with them. At the crossings it read 2.26 and 3.29 uW without them and 0.06 and 0.16 uW with them (slow devices, 1.9 V, 0 and 70 C), 5.16 and 7.62 uW and 0.09 and 1.90 uW (fast devices, 1.7 V, 0 and 70 C), and 11.37 and 3.16 uW with high passives at ff_hot. VBP comes within 10 mV of VDD 56 to 134 ns after BIAS_EN falls (slowest at ss_hot), and VBP_H and VBN_H 1 us after the sample are the same as without the pull-ups to 0.01 mV at every corner. `python3 sweeps/dac_wake.py` with the pull-ups gives a VBP error of 0.106 mV at ss_hot code 63 and 0.020 mV at tt code 63, 384 ns after BIAS_EN, against 0.099 and 0.019 mV in doc/notes/bias_dac.md.

The tuning bench at tt (`signoff sim signoff/pulser.toml tuning --corner tt --samples 0`) gives the same frequency as before at every code to 0.07% but code 9, which reads 0.24% lower (2950.3 against 2957.3 MHz), so its step from code 9 to 10 is 0.91% against 0.72% before. VBP_H, VBN_H and VBP at the end of that code's sample are the same as before to 0.01 mV. The difference comes from the solver's steps in that one pulse: the same deck cut to codes 0 to 10 with trtol 0.7 in place of 1 reads every code 0.26 to 0.29% higher and code 9 in line with its neighbours (2963.9 MHz between 2945.0 and 2983.4). The bench keeps trtol 1, so a single code's frequency on it can move by about a quarter of a percent with the solver's steps. The CI run of 3f1a760 gives the same 0.91% at tt. In that run the largest step at ff_hot is 0.73% against 0.63% in the CI run of 745d634, from code 2 reading 0.1% above its neighbours' line, and the 32 ns search at ff_hot keeps code 23 in place of 24 (1.74% against 1.20%, within the 5% row). Neither was traced further. Among the other figures of the datasheet's corner tables, the largest moves are the model agreement at tt (0.15 to 0.22%, from code 9), code 63 at ff_hot (4151 to 4148 MHz), the pushing at ss_cold (23.7 to 23.3 %/V) and the chirp at ff_hot code 32 (0.02 to 0.04%).
