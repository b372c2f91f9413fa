# bias_dac

The DAC sets the ring's tail current and the strength of its PMOS loads together, so that their ratio is the same at every corner and code. The 20 uA reference enters at IREF and flows into a diode of four long nfets (W=2 L=4, VBR). From VBR, 19 of the same devices sink the 95 uA offset, four more copy 20 uA into a PMOS mirror that feeds the DAC gate diode with 10 uA, and four more copy 20 uA into a 1:5 PMOS mirror that puts 100 uA into one W=5 L=0.5 tail finger (VBX). VBX biases only the output XOR and the tap and dummy buffers, which therefore do not follow the code.

The binary bits are repeated sinks of one long device (W=0.5 L=8). The gate diode holds 14 of them at 10 uA, so the LSB is 0.714 uA, and bit k holds 2^k. A bit's sinks share a steering pair that sends their current into the DAC node when the bit is high and to VDD when it is low, so the sinks stay in saturation.

The DAC current I_dac (95 uA at code 0, 140 uA at code 63) is drawn from one finger of a ring load (W=3 L=0.15), diode-connected, whose gate is VBP. Four more such fingers on VBP source 4 x I_dac into a diode of three tail fingers (W=5 L=0.5, VBN). A ring tail is twelve such fingers and a ring load ten, so the tail carries about 16 x I_dac and the load saturates at about 0.63 of it. The tails are drawn as W=5 fingers rather than W=1 units because every finger of the extracted core is a device of its own in the simulation.

| Port | Direction | Level |
| --- | --- | --- |
| IREF | in | 20 uA sunk from the reference mirror |
| BIAS_EN, CODE0..CODE5 | in | CMOS from the logic, CODE0 is the LSB |
| VBP, VBN, VBX | out | to bias_hold |
| VDD, VSS | supply | 1.7 to 1.9 V |

spice/bias_dac.spice is written by scripts/bias_dac_netlist.py, because it lists every repeated sink.

## Why the copies are short-channel

The four copies have their drains at VBN (about 0.9 V), not at their gates, so with L=0.15 their current departs from I_dac by channel-length modulation. At 1.7 V they carry less and at 1.9 V more, which raises the load ratio at the slow corners and lowers it at the fast ones. We tried long-channel copies (a W=64 L=0.5 DAC load with four copies, keeping the short finger only for VBP) to take this tilt out. The ratio then held within 2% everywhere, but the frequency at code 0 spread from 2470 MHz (ss_cold) to 3334 MHz (ff_hot), against 2843 to 3074 MHz with the short copies (`python3 sweeps/code_sweep.py CORNER`, schematic). The tilt is what lets the ring track process, so it stays. The crossings at 1.9 V with slow devices and at 1.7 V with fast ones check it (doc/notes/crossings.md).

## Sizing from the kit's mismatch

The midscale step (code 31 to 32) swaps 31 sinks for 32 other ones, so its error is the sum of 63 independent sink errors, sqrt(63) = 7.9 times one sink's. The 1.2% step target leaves about 0.7% of frequency above the nominal midscale step of about 0.5%, which is about 1.4 LSB of current, so at 3 sigma one sink may vary by at most 1.4 / (3 x 7.9) = 5.9%. `python3 sweeps/sink_mismatch.py` puts 60 copies of a sink at one gate voltage in the kit's mismatch mode (tt, one seed) and gives their current spread:

| Sink | Gate (V) | Mean current (uA) | Spread, one sigma |
| --- | --- | --- | --- |
| W=1 L=2.5 (first cut) | 0.7 | 0.96 | 3.8% |
| W=0.5 L=8 | 0.8 | 0.43 | 2.1% |
| W=0.5 L=8 | 0.9 | 0.80 | 1.5% |
| W=1 L=8 | 0.8 | 0.88 | 1.2% |

W=0.5 L=8 at 0.556 uA (the first sizing of the LSB) gives about 1.8%, so the midscale error is 0.14 LSB at one sigma and 0.43 LSB at three, within the budget with room for the ring's own mismatch. The present LSB of 0.714 uA runs the sinks at a slightly higher gate voltage, where the table shows a smaller spread. The W=1 L=2.5 sink of the first cut gave 0.34 LSB at one sigma, which is why step_max_mc failed there. The offset first came from four W=1 L=0.5 units on VBX. Such a small unit varies by several percent, and the offset sets the whole range, so code 0 moved by up to 12% between mismatch samples and span_low_mc failed (3329 MHz in sample 7). The offset and the copies are now W=2 L=4 devices, and the eight samples of the sign-off run of 2026-12-22 06:20 (extracted core) keep code 0 between 2680 and 2974 MHz (failure_offset_mismatch.md).

The figures in this note are from the schematic: the mismatch table from `sweeps/sink_mismatch.py`, the frequencies from `sweeps/code_sweep.py` and the tuning bench of the sign-off run.
