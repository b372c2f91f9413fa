# bias_dac

The DAC sets the ring's tail current and the strength of its PMOS loads together, so that their ratio is the same at every corner and code. The 20 uA reference enters at IREF and flows into a diode of four long nfets (W=2 L=4, VBR). From VBR, 19 of the same devices, each four in parallel, sink the 380 uA offset, four more copy 20 uA into a PMOS mirror that feeds the DAC gate diode with 80 uA, and four more copy 20 uA into a 1:5 PMOS mirror that puts 100 uA into one W=5 L=0.5 tail finger (VBX). VBX biases only the output XOR and the tap and dummy buffers, which therefore do not follow the code.

The binary bits are repeated sinks of one long device (W=0.5 L=8), each four in parallel. The gate diode holds 25 of them at 80 uA, so the LSB is 3.2 uA, and bit k holds 2^k. A bit's sinks share a steering pair that sends their current into the DAC node when the bit is high and to VDD when it is low, so the sinks stay in saturation.

The DAC current (380 uA at code 0, 582 uA at code 63) is drawn from four fingers of a ring load (W=3 L=0.15) in parallel, diode-connected, whose gate is VBP. Each finger carries a quarter of it, I_f = 95 to 145 uA. Eight more such fingers on VBP source 8 x I_f into two diodes of three tail fingers each (W=5 L=0.5, VBN). A ring tail is twelve such fingers and a ring load ten, so the tail carries about 16 x I_f and the load saturates at about 0.63 of it. The tails are drawn as W=5 fingers rather than W=1 units because every finger of the extracted core is a device of its own in the simulation.

| Port | Direction | Level |
| --- | --- | --- |
| IREF | in | 20 uA sunk from the reference mirror |
| BIAS_EN, CODE0..CODE5 | in | CMOS from the logic, CODE0 is the LSB |
| VBP, VBN, VBX | out | to bias_hold; with BIAS_EN low, VBP at VDD and VBN, VBX at VSS |
| VDD, VSS | supply | 1.7 to 1.9 V |

spice/bias_dac.spice is written by scripts/bias_dac_netlist.py, because it lists every repeated sink. SCALE (the replica fingers, and the parallel count of every DAC device) and COPY_GROUPS (groups of four tail copies with their diode) set the sizes below.

## Current and energy of a sample

The DAC draws current only while BIAS_EN is high. With BIAS_EN low, VBR, VBN, VBX and dac_gate are pulled to VSS and VBP and both PMOS mirror gates to VDD, so every device is off within about 130 ns of BIAS_EN falling (an exploration deck of pulser_analog with the extracted core at the five corners, doc/notes/failure_dac_off_levels.md). `python3 sweeps/dac_wake.py tt` turns it on into the hold capacitors and integrates the supply over a 56-cycle resample (8 cycles of warm-up and 48 of sample), the bench's IREF mirror included.

| Code | I_f (uA) | Supply of bias_dac (uA) | Resample energy (nJ) |
| --- | --- | --- | --- |
| 0 | 95 | 1488 | 2.22 |
| 32 | 121 | 1635 | 2.42 |
| 63 | 145 | 1773 | 2.60 |

With a single replica finger the same sweep gave 652 and 780 uA and 0.97 and 1.15 nJ at codes 0 and 63, so a resample now costs about 2.3 times as much. At ff_hot code 63 it is 2.99 nJ. Standby power does not change, since the DAC and IREF are off between samples.

## Start-up

The offset hangs 76 reference devices on VBR, which the 20 uA of IREF alone would charge in about 250 ns. A kick (XMvbr_kick) charges VBR from VDD until four detector devices, the same W=2 L=4 device, draw more than their 8 uA load, which happens at about 40% of their final current, and then lets go. It copies the kick that VBX already had. The gate diode takes two mirror copies (80 uA) rather than one, with twice the sinks for the same LSB, because the diode's share of the sinks on dac_gate sets how fast that node settles (failure_dac_start_up.md).

From `python3 sweeps/dac_wake.py CORNER 63`, VBP is this close to its final value 384 ns after BIAS_EN, where the later samples of a search close:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| VBP error at 384 ns (mV) | 0.019 | 0.034 | 0.099 | 0.005 | 0.024 |

The design with a single replica finger gave 0.024 mV at tt, 0.038 mV at ss_cold and 0.113 mV at ss_hot. A VBP error of 0.1 mV is about 0.05% of frequency. The system bench at tt gives a leaked-hold shift of 0.068% (against 0.5%) and a search error of 1.44% (`signoff sim signoff/pulser.toml system --corner tt`, 435 CPU-s). It was not run at the other corners.

## Why the copies are short-channel

The copies have their drains at VBN (about 0.9 V), not at their gates, so with L=0.15 their current departs from I_f by channel-length modulation. At 1.7 V they carry less and at 1.9 V more, which raises the load ratio at the slow corners and lowers it at the fast ones. We tried long-channel copies (a W=64 L=0.5 DAC load with four copies, keeping the short finger only for VBP) to take this tilt out. The ratio then held within 2% everywhere, but the frequency at code 0 spread from 2470 MHz (ss_cold) to 3334 MHz (ff_hot), against 2843 to 3074 MHz with the short copies (`python3 sweeps/code_sweep.py CORNER`, schematic). The tilt is what lets the ring track process, so it stays. The crossings at 1.9 V with slow devices and at 1.7 V with fast ones are checked by the crossing bench (doc/notes/crossings.md), and the LSB was raised so that the span holds there.

## Mismatch of the frequency

Mismatch moves the whole tuning curve, because most of it acts like an error of the DAC current. We found each device group's share by giving its gates a series source of plus and minus its Pelgrom sigma (the kit's sw_mm_vth0 over the root of the group's gate area, with the kit's extra factor for small nfet_01v8 devices) and taking half the change of the held bias and of the frequency at codes 0 and 63 (`python3 sweeps/mismatch_sensitivity.py`, tt, extracted core, bias sampled from the operating point and held). The ring's own loads and tails are shifted together through VBP_H and VBN_H, which stands for the average of their fingers.

With a single replica finger and four copies (the design of commit 2f59e8d):

| Group | Devices | Sigma (mV) | Code 0 (%) | Code 63 (%) |
| --- | --- | --- | --- | --- |
| replica | 1 x W=3 L=0.15 pfet | 8.73 | +2.98 | +2.48 |
| testbench IREF mirror | 2 x W=4 L=1 pfet | 4.14 | -1.76 | -1.81 |
| tail copies | 4 x W=3 L=0.15 pfet | 4.36 | +0.81 | +0.72 |
| ring loads (VBP_H) | 60 fingers W=3 L=0.15 | 1.13 | -0.62 | -0.58 |
| gate mirror source | 1 x W=4 L=1 pfet | 2.93 | 0 | -0.60 |
| gate mirror diode | 2 x W=4 L=1 pfet | 2.07 | 0 | +0.43 |
| reference diode | 4 x W=2 L=4 nfet | 0.65 | -0.37 | -0.39 |
| tail diode | 3 fingers W=5 L=0.5 | 1.36 | +0.34 | +0.34 |
| ring tails (VBN_H) | 36 fingers W=5 L=0.5 | 0.41 | -0.12 | -0.13 |
| offset, gate copy, gate diode, bit sinks, VBX diode | | | 0.16 or less each | 0.11 or less each |
| root sum of squares | | | 3.65 | 3.34 |

The sum matches the 32-sample mismatch run of the same design (3.61% and 3.37%, below), so the method misses nothing large. The replica dominates. A replica error shifts VBP, and with it the loads and the copies, exactly as a DAC current error does, so it can't be cancelled without cancelling the tuning too. Only area helps, and at the load's current density area costs DAC current.

The present design (SCALE 4, COPY_GROUPS 2, the gate mirror at W=8 L=2):

| Group | Devices | Sigma (mV) | Code 0 (%) | Code 63 (%) |
| --- | --- | --- | --- | --- |
| testbench IREF mirror, as it was | 2 x W=4 L=1 pfet | 4.14 | -1.76 | -1.79 |
| replica | 4 x W=3 L=0.15 pfet | 4.36 | +1.51 | +1.18 |
| ring loads (VBP_H) | 60 fingers W=3 L=0.15 | 1.13 | -0.62 | -0.53 |
| tail copies | 8 x W=3 L=0.15 pfet | 3.09 | +0.57 | +0.48 |
| reference diode | 4 x W=2 L=4 nfet | 0.65 | -0.37 | -0.37 |
| gate mirror diode | 2 x W=8 L=2 pfet | 1.04 | 0 | +0.20 |
| tail diode | 6 fingers W=5 L=0.5 | 0.96 | +0.24 | +0.20 |
| gate mirror source | 8 x W=8 L=2 pfet | 0.73 | 0 | -0.13 |
| ring tails (VBN_H) | 36 fingers W=5 L=0.5 | 0.41 | -0.12 | -0.08 |
| offset, gate copy, gate diode, bit sinks, VBX diode | | | 0.08 or less each | 0.11 or less each |
| root sum of squares | | | 2.51 | 2.32 |
| without the testbench mirror | | | 1.79 | 1.48 |

`make mismatch` runs the crossing bench (codes 0 and 63 on held bias, extracted core) at tt over 32 fixed-seed samples and writes build/mismatch/summary.txt.

| Design | Code 0 mean / sigma (MHz) | Code 63 mean / sigma (MHz) | Code 63 sigma | Code 63 lowest |
| --- | --- | --- | --- | --- |
| one replica finger, four copies (2f59e8d) | 2788 / 101 | 3827 / 129 | 3.37% | 3571 |
| present design | 2763 / 84 | 3929 / 112 | 2.86% | 3702 |
| present design, testbench IREF mirror W=16 L=4 (copy of the repository) | 2781 / 50 | 3956 / 62 | 1.56% | 3844 |
| present design and testbench, `make mismatch` on the merged tree | 2779 / 55 | 3954 / 69 | 1.74% | 3834 |

The 1% target for the code-63 sigma is not met. The testbench's IREF mirror (then two W=4 L=1 pfets in benches/bench_lib.spice) alone moved the frequency by 1.8% at one sigma. IREF comes from the host, so its accuracy is a condition of use rather than part of the pulser's own mismatch, and the benches now use a W=16 L=4 pair, which stands for a reference of about 0.5% at one sigma. The last row is `make mismatch` with that pair and every other change of this version, 1.74% at code 63. The pulser's own share is then about 1.5%, of which the ring's own loads, which no bias can correct, are 0.53%. Getting the rest to 0.8% would take about 16 replica fingers and 16 copies, a DAC current of 1.5 to 2.3 mA and about 8 nJ for each resample, and a larger reference diode (doc/notes/failure_replica_scale.md). In all 32 samples code 63 stays above 3670 MHz and code 0 below 3320 MHz. At 3 sigma below its mean, code 63 reads 3593 MHz with the small testbench mirror and 3748 MHz with the present one, so the channel stays reachable.

## Tuning on held bias

The tuning bench (`signoff sim signoff/pulser.toml tuning --corner CORNER`, extracted core, all 64 codes on bias held for 1 us) gives on the present design:

| Corner | Largest step | Smallest step | Code 0 (MHz) | Code 63 (MHz) | Channel code |
| --- | --- | --- | --- | --- | --- |
| tt | 0.77% | 0.46% | 2772 | 3944 | 39 |
| ss_cold | 0.77% | 0.50% | 2790 | 4087 | 35 |
| ss_hot | 0.86% | 0.58% | 2890 | 4502 | 26 |
| ff_cold | 0.66% | 0.29% | 2956 | 3979 | 33 |
| ff_hot | 0.66% | 0.42% | 3022 | 4144 | 27 |
| tt, 8 mismatch samples | 0.87% at most | 0.35% at least | 2937 at most | 3919 at least | |

The model agrees within 0.25% at every code, corner and sample. Each run took 178 to 211 CPU-s.

## Sizing of the sinks

The midscale step (code 31 to 32) swaps 31 sinks for 32 other ones, so its error is the sum of 63 independent sink errors, sqrt(63) = 7.9 times one sink's. The 1.2% step target leaves about 0.65% of frequency above the nominal midscale step of about 0.55% at tt, which is about 1.2 LSB of current, so at 3 sigma one sink may vary by at most 1.2 / (3 x 7.9) = 5.1%. `python3 sweeps/sink_mismatch.py` puts 60 copies of a sink at one gate voltage in the kit's mismatch mode (tt, one seed) and gives their current spread:

| Sink | Gate (V) | Mean current (uA) | Spread, one sigma |
| --- | --- | --- | --- |
| W=1 L=2.5 (first cut) | 0.7 | 0.96 | 3.8% |
| W=0.5 L=8 | 0.8 | 0.43 | 2.1% |
| W=0.5 L=8 | 0.9 | 0.80 | 1.5% |
| W=1 L=8 | 0.8 | 0.88 | 1.2% |

Each sink is now four W=0.5 L=8 devices at 0.8 uA each, so its spread is about half the 1.5% to 2.1% of one device, and the midscale error stays well within the budget. The W=1 L=2.5 sink of the first cut gave 0.34 LSB at one sigma, which is why step_max_mc failed there. The offset first came from four W=1 L=0.5 units on VBX. Such a small unit varies by several percent, and the offset sets the whole range, so code 0 moved by up to 12% between mismatch samples and span_low_mc failed (failure_offset_mismatch.md). The offset and the copies are now W=2 L=4 devices.

The figures in this note come from the extracted core with the other blocks on their netlists (mismatch_sensitivity.py, `make mismatch`, the crossing bench), from the DAC netlist alone (dac_wake.py, sink_mismatch.py) and, where named, from the schematic.
