# bias_hold

VBN, VBP and VBX are sampled onto MIM capacitors through transmission gates while SAMPLE is high. VBN_H and VBX_H each hold 10 cap_mim_m3_1 of 20 x 20 um (8.1 pF) and VBP_H holds 5 of them (4.1 pF). VBX_H biases the output XOR and the tap and dummy buffers, and its switch copies the VBN switch. The VBN gate uses lvt devices (nfet W=4 L=0.25, pfet W=4 L=0.35) because a standard nfet barely conducts at 0.93 V. The VBP gate uses standard devices with the pfet at L=0.35, since VBP rises towards VDD during the hold and an L=0.15 pfet would leak. Each switch has a half-size dummy on the held side. SAMPLEB comes from a local inverter, and a second inverter makes a late copy of SAMPLE for the PMOS dummies so that they close only after the PMOS switches have opened. Three 3 x 3 um MIM capacitors (59 fF) from VBN_H to TAIL_ENB cancel the charge that the ring tails push onto VBN_H when they switch on, and one 2.5 x 2.5 um capacitor does the same on VBX_H for the tap and dummy buffers. The XOR's 160 units switch on GATE and are not cancelled, since they move only the output amplitude. Each held net carries a 100 fF wire estimate.

| Port | Direction | Level |
| --- | --- | --- |
| VBP, VBN, VBX | in | from bias_dac |
| SAMPLE | in | CMOS, high for 48 reference cycles (768 ns) |
| TAIL_ENB | in | CMOS, inverse of the ring tail enable |
| VBP_H, VBN_H | out | to the PMOS load gates and tail gates of the ring |
| VBX_H | out | to the tail gates of the output, tap and dummy buffers |
| VDD, VSS | supply | 1.8 V |

The figures below were taken with the first version of bias_dac, before VBX_H existed (243 sink cells of W=0.5 L=4 and a replica of four W=2 L=0.5 pfets) and the IREF testbench mirror, with code 32 unless a code is given. They have not been run again with the present DAC, whose VBP is higher and whose gate node is smaller. The pulse bench prints the steps on the held nodes with the present blocks. The ring gates are plain capacitors of 1.1 pF on VBN_H and 0.15 pF on VBP_H. For settling, both held nodes start at 0 V and BIAS_EN and SAMPLE rise together with 80 ps edges. The error is taken at 768 ns against the value at 3 us. For the hold, SAMPLE falls at 778 ns and BIAS_EN falls one 62.5 MHz cycle later. The droop is measured from 10 ns after BIAS_EN falls to 1 us later.

| Figure | Corner | VBN_H | VBP_H |
| --- | --- | --- | --- |
| Settling error at 768 ns | tt | -0.0044 % | +0.0070 % |
| Settling error at 768 ns | ss_cold (codes 0, 32, 63) | -0.020 % | +0.027 to +0.035 % |
| Settling error at 768 ns | ss_hot | -0.038 % | +0.055 % |
| Settling error at 768 ns | ff_cold, ff_hot | -0.0006 %, -0.003 % | +0.001 %, +0.004 % |
| Step when SAMPLE falls | ff_hot | -0.12 mV | -0.018 mV |
| Step when BIAS_EN falls | ff_hot | +0.004 mV | +0.0003 mV |
| Droop over 1 us (budget 0.5 mV) | ff_hot | -0.005 mV | +0.0002 mV |
| Tail turn-on step, 260 units | tt | +11.2 mV without, -0.48 mV with the 59 fF | |

The tail step comes from a testbench of 100 and 160 tail units (W=1 L=0.5 each) with drain switches to a 0.5 V source, the larger group switching 100 ps later. It leaves a 7 mV dip of about 100 ps in between, and the real ring will need its own value. Each transient takes 4 to 8 s of CPU time.

When the held nodes are already at their values and a new sample starts, VBN_H moves by at most +1.7 mV (ff_cold) and returns. VBP_H rises by about 155 mV for roughly 250 ns, though, because the DAC current only returns once its 4 pF cell gate node has charged from 20 uA. The final values still match the first sample to within 0.04 mV at tt. If the ring is counted during the first 250 ns of a sample, that node needs its own start-up kick.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
