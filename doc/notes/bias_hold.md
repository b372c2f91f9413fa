# bias_hold

VBN, VBP and VBX are sampled onto MIM capacitors through transmission gates while SAMPLE is high. VBN_H and VBX_H each hold 10 cap_mim_m3_1 of 20 x 20 um (8.1 pF) to VSS. VBP_H holds 5 of them (4.1 pF) to VDD, where the sources of the ring's PMOS loads sit, and one 13.5 x 13.5 um capacitor (0.38 pF) to VSS. VBX_H biases the output XOR and the tap and dummy buffers, and its switch copies the VBN switch. The VBN gate uses lvt devices (nfet W=4 L=0.25, pfet W=4 L=0.35) because a standard nfet barely conducts at 0.93 V. The VBP gate uses standard devices with the pfet at L=0.35, since VBP rises towards VDD during the hold and an L=0.15 pfet would leak. Each switch has a half-size dummy on the held side. SAMPLEB comes from a local inverter, and a second inverter makes a late copy of SAMPLE for the PMOS dummies so that they close only after the PMOS switches have opened. Three 3 x 3 um MIM capacitors (59 fF) from VBN_H to TAIL_ENB cancel the charge that the ring tails push onto VBN_H when they switch on, and one 2.5 x 2.5 um capacitor does the same on VBX_H for the tap and dummy buffers. The XOR's 160 units switch on GATE and are not cancelled, since they move only the output amplitude. Each held net carries a 100 fF wire estimate, to VSS for VBN_H and VBX_H and to VDD for VBP_H, which runs over a VDD plane.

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


## VBP_H and the supply

When VBP_H was held to VSS, a VDD step after the sample went one for one into the loads' gate-source voltage. At -0.50 %/mV on VBP_H (tt, table below), a 50 mV step moved a pulse at code 32 by about 25%. With the hold capacitors on VDD the loads keep their Vgs, but the ring still has a pushing of its own, because its tails' drains follow VDD and the tail current rises with it. Holding VBP_H wholly to VDD (its 100 fF wire estimate moved to VDD as well) gave 15 %/V at tt and 34 %/V at ss_cold, and with only the wire estimate on VSS (2% of VBP_H) ss_hot reached 55 %/V. The ring slows as VDD rises at the slow corners and speeds up at the fast ones (doc/notes/failure_supply_pushing.md).

So a small share of VBP_H is held to VSS on purpose. As VDD rises, VBP_H then follows by only 93%, the loads gain a little Vgs and the swing drops, which cancels most of the tail's effect at the slow corners. The share is a 0.38 pF capacitor, about 8% of the node, since the four-finger DAC left ss_hot at 31.0 %/V with 7%. At first it was a 0.23 pF capacitor plus the wire estimate to VSS, but the wire is only an estimate, and 50 fF or 200 fF instead of 100 fF moved the pushing to 28.8 %/V at ss_hot and 31.7 %/V at tt. VBP_H therefore runs over a VDD plane, so its wire loads the VDD side, where 50 or 200 fF give 20.9 and 20.2 %/V at tt. The pushing bench (benches/pushing.sp) runs at every corner, and the figures are in doc/notes/supply.md. The worst is 27.2 %/V at ff_cold, against the project's own row of 30 %/V. A larger share helps ss_hot but costs tt and ff_cold, which sit at 25 and 27 %/V.

| Share of VBP_H on VSS | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 0 (all on VDD) | 15.3 | 34.1 | | | |
| 2% (wire estimate only) | 3.9 | 19.4 | 55.2 | 8.1 | 2.6 |
| 6.5% (0.21 pF added) | 19.6 | 17.1 | 26.6 | 22.6 | 17.8 |
| 7% (0.23 pF added, wire to VSS) | 22.0 | 19.4 | 24.5 | 24.1 | 19.5 |
| 7% (0.33 pF, wire to VDD) | 21.0 | 20.7 | 23.6 | 24.0 | 17.0 |
| 7%, DAC of four replica fingers (CI run of 5539b0d) | 21.3 | 15.3 | 31.0 | 23.8 | 17.1 |
| 7.7% (0.36 pF), four-finger DAC | 23.0 | 19.4 | 27.6 | 25.0 | 19.4 |
| 8% (0.38 pF), four-finger DAC, kept | 25.3 | 21.0 | 24.7 | 27.2 | 20.3 |

Figures are pushing in %/V from `signoff sim signoff/pulser.toml pushing --corner CORNER --samples 0` on the extracted core. The first and third rows were run on copies of this block with only the VBP_H capacitors changed, and the second on the block before the 0.23 pF capacitor was added. The last row is the block as it stands. The rows with the four-finger DAC come after the DAC's change for mismatch (doc/notes/bias_dac.md).

## Wake-up kick and charge injection

The pulse bench prints the step of each held node from just before ON to its mean over the pulse. Both nodes step within the first 0.5 ns of the pulse and then stay flat to within 0.3 mV. To weigh them, we moved each node by 2 to 5 mV through a small capacitor after the sample and measured the pulse frequency (`python3 sweeps/hold_sensitivity.py CORNER`, code 32), and took the tail current from one ring tail device at the pulse's gate and drain voltages.

| Corner | VBN_H kick, code 0 / 63 | Tail current | VBP_H kick, code 0 / 63 | Frequency |
| --- | --- | --- | --- | --- |
| tt | -3.37 / -3.14 mV | -1.9% (gm/Id 5.5 /V) | -3.87 / -4.18 mV | +1.9 / +2.1% (-0.50 %/mV) |
| ss_cold | -4.86 / -4.79 mV | -2.9% (gm/Id 6.1 /V) | -3.30 / -3.54 mV | +2.2 / +2.3% (-0.66 %/mV) |
| ff_hot | -1.27 / -0.83 mV | -0.6% (gm/Id 4.7 /V) | -4.43 / -4.85 mV | +1.5 / +1.7% (-0.34 %/mV) |

The kicks are from `signoff sim signoff/pulser.toml pulse --corner CORNER --samples 0` with this block. Both exceed the budgets of 2% of tail current on VBN_H (at ss_cold) and 0.3% of frequency on VBP_H (at every corner). Together they make the ring 1.7 to 4.4% faster than its sampled bias would (ff_hot to ss_cold). We left them as they are for two reasons. The ring turns on through the same TAIL_EN in a count as in a pulse, so the search measures a ring with the same kicks. And cancelling them (about 10 fF from VBP_H to a copy of TAIL_EN, and about 20 fF less on VBN_H) would slow every code by as much, which would take code 63 below the span row (3692 MHz in mismatch, against 3670 MHz). The DAC's range would have to move up first.

Charge injection is small. When SAMPLE falls, VBN_H steps by -0.016 to -0.040 mV and VBP_H by -0.007 to -0.024 mV (worst at ff_hot), that is under 0.01% of frequency and 0.02% of tail current, and neither moves further by the pulse 1 us later. These figures come from the same pulse bench runs.

All figures in the first part of this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them. The two sections above run the extracted osc_core with the other blocks as SPICE netlists.
