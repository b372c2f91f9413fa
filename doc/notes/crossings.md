# Crossings

The five sign-off corners pair slow devices with the low supply and fast devices with the high one. The specification's ranges also allow the crossings: slow devices at 1.9 V (0 and 70 C), fast devices at 1.7 V (0 and 70 C), and the passives against the devices (slow devices with low resistance and capacitance at 1.7 V and 0 C, fast devices with high ones at 1.9 V and 70 C). The supply crossings matter most for the span, because the short-channel tail copies in bias_dac tilt the load ratio with the supply on purpose (bias_dac.md). At slow devices the ring slows by about 10% from 1.7 V to 1.9 V.

## Crossing bench

The crossing bench (`python3 -m pulsemeas.crossing`, a command bench of signoff/pulser.toml) runs the tuning bench's circuit on the extracted core at codes 0 and 63. For each code the bias is sampled from the operating point, SAMPLE falls at 2 ns and BIAS_EN at 18 ns, and the ring runs a 3 ns pulse from 30 ns on the held bias. The frequency is taken from the zero crossings between 1 ns after ON and release, as in the tuning bench. A run takes 6 to 10 CPU-s. Four rows of the project's own hold it to the specification's span at the supply crossings: crossing_low_ss and crossing_high_ss at ss_cold and ss_hot with 1.9 V, and crossing_low_ff and crossing_high_ff at ff_cold and ff_hot with 1.7 V. The design target is 3% inside that span, code 0 at most 3220 MHz and code 63 at least 3780 MHz.

The frequencies in MHz, code 0 / code 63, from `signoff sim signoff/pulser.toml crossing --corner CORNER --at vdd=V --samples 0` (extracted core):

| Devices, supply, temperature | Before (2f59e8d) | Present design |
| --- | --- | --- |
| tt, 1.8 V, 27 C | 2772 / 3815 | 2772 / 3945 |
| ss, 1.7 V, 0 C (ss_cold) | 2790 / 3935 | 2790 / 4087 |
| ss, 1.7 V, 70 C (ss_hot) | 2890 / 4302 | 2890 / 4499 |
| ff, 1.9 V, 0 C (ff_cold) | 2957 / 3868 | 2957 / 3979 |
| ff, 1.9 V, 70 C (ff_hot) | 3023 / 4022 | 3023 / 4144 |
| ss, 1.9 V, 0 C | 2595 / 3581 | 2595 / 3697 |
| ss, 1.9 V, 70 C | 2671 / 3732 | 2671 / 3875 |
| ff, 1.7 V, 0 C | 2984 / 4036 | 2984 / 4161 |
| ff, 1.7 V, 70 C | 3128 / 4260 | 3128 / 4404 |

The present-design column was run before the testbench's IREF mirror grew to W=16 L=4 and VBP_H's share to VSS to 8%. In the CI run of c9422cc the crossing rows read 2603 / 3710 MHz at ss, 1.9 V, 0 C, 2678 / 3887 MHz at 70 C, 3002 / 4187 MHz at ff, 1.7 V, 0 C and 3143 / 4430 MHz at 70 C (the datasheet's corner table). The LSB was raised from 0.714 to 0.8 uA for each replica finger (bias_dac.md), which lifts code 63 by 3% to 4% and leaves code 0 as it was. Every point now meets the specification's span, and code 0 meets the 3220 MHz target everywhere (3128 MHz at fast devices, 1.7 V and 70 C). Code 63 misses the 3780 MHz target at slow devices, 1.9 V and 0 C, with 3697 MHz, 0.7% above the specification.

## What limits code 63

Code 63 at slow devices and 1.9 V can't be raised further without losing the swing at ss_hot. Both depend only on the current at code 63, and they pull it opposite ways. With an LSB of 0.909 uA, code 63 reached 3844 MHz at slow devices, 1.9 V and 0 C, but the pulse bench's swing at ss_hot code 63 fell to 0.71 Vpp against the 0.8 Vpp of the swing row. At 0.8 uA it is 0.84 Vpp, and 0.833 uA gives 3741 MHz and 0.81 Vpp (failure_lsb_swing.md). The supply tilt trades the same two figures, since a smaller tilt lets more tail current flow at 1.7 V. A way out would need a code-63 current that falls with temperature.

## Pulse and divider at the crossings, this version

After the change of the sequencer and the data steering, the pulse and divider benches were run once more at the four supply crossings (`signoff sim signoff/pulser.toml BENCH --corner CORNER --at vdd=V --samples 0`, extracted core, 2026-12-23). The code sweep and the passives crossings were not run again.

Pulse bench, codes 0 / 32 / 63:

| Crossing | Start (ns) | Stop, worst (ns) | Swing, worst (Vpp) | Chirp (%) | Correlation, worst |
|---|---|---|---|---|---|
| ss, 1.9 V, 0 C | 0.394 / 0.370 / 0.352 | 0.295 | 1.645 | 0.29 / 0.14 / 0.11 | -0.9960 |
| ss, 1.9 V, 70 C | 0.393 / 0.369 / 0.352 | 0.302 | 1.362 | 0.53 / 0.21 / 0.06 | -0.9878 |
| ff, 1.7 V, 70 C | 0.369 / 0.348 / 0.326 | 0.280 | 1.088 | 0.05 / 0.07 / 0.02 | -0.9781 |
| ff, 1.7 V, 0 C | 0.377 / 0.349 / 0.333 | 0.277 | 1.435 | 0.08 / 0.06 / 0.03 | -0.9928 |

Start, stop and swing hold their rows at every crossing. The chirp does not at slow devices and 1.9 V: 0.53% at 70 C and 0.29% at 0 C at code 0, and 0.21% at 70 C at code 32. There the ring's frequency falls by 2.5% from its second cycle to 2 ns after ON (2741 to 2673 MHz cycle by cycle at 70 C, code 0), while stage 1's tail node falls by 6 mV and stage 3's common mode by 14 mV. In copies of the 70 C code 0 deck, the version before this change read 0.21% (0.11% at 0 C code 0, 0.12% at 70 C code 32). Taking the XOR's tail enable back to GATEB read 0.38%, and taking GATE back to two more inverters after TAIL_EN read 0.30%. So the earlier tail and the earlier GATE each add to it. The codes that land near the channel at this crossing (about 40) lie between the code 32 and code 63 figures. signoff/pending lists the case.

Divider bench:

| Crossing | Ring at code 0 / 63 (MHz) | Count error, code 0 / 63 (counts) |
|---|---|---|
| ss, 1.9 V, 0 C | 2606 / 3715 | 1.30 / 1.54 |
| ss, 1.9 V, 70 C | 2683 / 3909 | 1.06 / 0.45 |
| ff, 1.7 V, 70 C | 3173 / 4467 | 1.22 / 0.51 |
| ff, 1.7 V, 0 C | 3025 / 4213 | 1.59 / 1.58 |

The count misses its 1.5-count row at slow devices, 1.9 V and 0 C at code 63 (1.54), and at fast devices, 1.7 V and 0 C (1.59 and 1.58). signoff/pending lists the case.

## Pulse, divider and code sweep at the crossings, an earlier version

`make crossings` also runs the pulse and divider benches (`signoff sim signoff/pulser.toml BENCH --corner CORNER --at vdd=V --samples 0`) and `sweeps/code_sweep.py` at codes 0 and 63 for the ring on live bias, and leaves the printed figures in build/crossings. The figures below are from the present design.

Pulse bench (pulse_seq, osc_core, bias_dac, bias_hold), code 0 / code 63:

| Crossing | Start (ns) | Stop (ns) | Swing (Vpp) | Correlation | Energy (pJ) |
|---|---|---|---|---|---|
| ss, 1.9 V, 0 C | 0.66 / 0.54 | 0.38 / 0.39 | 2.02 / 1.64 | -0.997 / -0.998 | 52.1 / 61.3 |
| ss, 1.9 V, 70 C | 0.65 / 0.66 | 0.41 / 0.39 | 1.79 / 1.36 | -0.999 / -0.995 | 53.0 / 61.4 |
| ff, 1.7 V, 70 C | 0.58 / 0.60 | 0.38 / 0.34 | 1.43 / 1.09 | -0.998 / -0.998 | 44.8 / 52.1 |
| ff, 1.7 V, 0 C | 0.59 / 0.50 | 0.39 / 0.35 | 1.77 / 1.43 | -0.998 / -0.998 | 44.3 / 51.9 |

Divider bench (cml_div2, static_div), with DIV_EN one cycle ahead of the ring:

| Crossing | Ring at code 0 / 63 (MHz) | Count error, code 0 / 63 (counts) |
|---|---|---|
| ss, 1.9 V, 0 C | 2595 / 3701 | 1.47 / 0.76 |
| ss, 1.9 V, 70 C | 2674 / 3893 | 1.21 / 0.70 |
| ff, 1.7 V, 70 C | 3156 / 4441 | 1.49 / 0.07 |
| ff, 1.7 V, 0 C | 3006 / 4187 | 0.89 / 1.00 |

Ring and bias on live bias (code sweep, the DAC on during the pulse):

| Crossing | Code 0 (MHz) | Code 63 (MHz) | Count against pulse, code 0 / 63 (%) | Output, code 0 / 63 (Vpp) |
|---|---|---|---|---|
| ss, 1.9 V, 0 C | 2540 | 3637 | -0.89 / -0.76 | 2.06 / 1.68 |
| ss, 1.9 V, 70 C | 2633 | 3827 | -0.95 / -0.61 | 1.81 / 1.40 |
| ff, 1.7 V, 70 C | 3105 | 4359 | -0.44 / -0.18 | 1.44 / 1.12 |
| ff, 1.7 V, 0 C | 2957 | 4116 | -0.31 / -0.20 | 1.76 / 1.45 |
| ss, low passives, 1.7 V, 0 C | 2715 | 3991 | -0.66 / -0.38 | 1.98 / 1.44 |
| ff, high passives, 1.9 V, 70 C | 3015 | 4120 | -0.35 / -0.32 | 1.47 / 1.25 |

With the DAC live during the pulse the ring runs 1% to 2% slower at code 63 than on held bias, so the code sweep gives 3637 MHz at slow devices, 1.9 V and 0 C, where the crossing bench and the divider bench, both on held bias as in use, give 3697 and 3701 MHz.

Start misses its 0.5 ns at every crossing, as it does at the sign-off corners. The divider's count error stays within its 1.5 counts at every crossing. Every other figure passes.

Not run at the crossings: the tuning bench over all 64 codes, the whole-circuit system bench and the standby bench, whose corner (fast devices, 1.9 V, 70 C) is already a sign-off corner.
