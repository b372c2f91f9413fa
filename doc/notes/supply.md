# Supply

The ring runs on bias that was sampled and held, so it can't follow a change of VDD the way a live bias would. VBP_H, the gate of the PMOS loads, is held mostly to VDD, where the loads' sources sit, and 8% of it to VSS (doc/notes/bias_hold.md). What remains is the ring's own pushing, which this note gives for a step of VDD after the sample and for the droop that a pulse causes in its own supply. Every figure here comes from the extracted osc_core (Magic, capacitance only, identical fingers merged) with the other blocks as their SPICE netlists, at code 32 unless a code is given.

## Pushing on held bias

The pushing bench (benches/pushing.sp, pulsemeas/pushing.py) samples the bias at code 32 for 48 cycles of 16 ns at the corner's supply and then runs five 3 ns pulses with DATA low. The supply is an ideal source behind 0.5 ohm, stepped with 10 ns edges. The first pulse only wakes the ring, because the first pulse after a sample starts about 0.1% fast in its second nanosecond and would bias the reference. Then come a pulse at nominal VDD, one 30 ns after a step of +50 mV, one 30 ns after a step to -50 mV, and one back at nominal. Each frequency is taken from the zero crossings between 1 ns after ON and the release. The bench prints each signed change and `pushing_pct_per_v`, the larger of the two changes divided by the measured step at the pin. It also prints how much of the step VBP_H followed and how far the last pulse lies from the first nominal one.

| Corner | Nominal (MHz) | +50 mV | -50 mV | Pushing (%/V) | VBP_H follows | Last against first | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3370.4 | +1.26% | -1.19% | 25.3 | 92.3% | +0.003% | about 20 |
| ss_cold | 3448.6 | +1.05% | -0.85% | 21.0 | 92.3% | +0.001% | about 20 |
| ss_hot | 3667.2 | -0.57% | +1.23% | 24.7 | 92.4% | -0.125% | about 20 |
| ff_cold | 3466.5 | +1.32% | -1.36% | 27.2 | 92.4% | +0.016% | about 20 |
| ff_hot | 3581.6 | +1.02% | -0.94% | 20.3 | 92.4% | +0.033% | about 20 |

Each row is one run of `signoff sim signoff/pulser.toml pushing --corner CORNER --samples 0` on the present design, with four replica fingers in the DAC, the share set by a 0.38 pF MIM alone (8%) and VBP_H's wire over a VDD plane. With the larger DAC a 0.33 pF share (7%) left ss_hot at 31.0 %/V in the CI run of 5539b0d, and 0.36 pF left it at 27.6 %/V. The first runs of this bench, with a 0.23 pF MIM and the wire estimate to VSS making up the share, took 16 to 20 CPU-seconds each (user plus system, /usr/bin/time) and gave 19.4 to 24.5 %/V. With the wire on VSS a wire of 50 fF or 200 fF instead of 100 fF gave 28.8 %/V at ss_hot and 31.7 %/V at tt, so the share is now the capacitor's alone. With the wire on VDD the same two wires give 20.9 and 20.2 %/V at tt. The project's own row `pushing` asks for at most 30 %/V at every corner. At 25 %/V a droop of 10 mV between the sample and a pulse moves the pulse by 0.25% of the 1% channel tolerance.

## Droop within a pulse

A pulse draws about 9 mA from VDD at once, so an inductive supply dips and rings through the pulse, and the frequency follows the supply with the pushing above. `make decoupling` runs the pulse bench (sample, 1 us hold, two 3 ns pulses 5 ns apart) with VDD fed through this network:

| Part | Value |
| --- | --- |
| Board supply | ideal, with its own decoupling |
| Bond wire | 1 nH and 0.1 ohm |
| Pad | 1 pF to VSS |
| On-chip decoupling | cap_mim_m3_1 of 30 x 30 um (1.86 pF each) between VDD and VSS, as many as the row gives |
| VSS | ideal, the VSS bond wire is left out |

The drift is the frequency of the last nanosecond of a pulse against its second nanosecond, and the droop is the lowest VDD during a pulse against VDD just before ON. Each figure is the worse of the two pulses. The second pulse starts while the supply still rings from the first, which is often the worse case.

| On-chip decoupling | tt drift | tt droop | ss_cold drift | ss_cold droop | tt code 63 drift | tt code 63 droop |
| --- | --- | --- | --- | --- | --- | --- |
| ideal supply | -0.116% | 0 mV | +0.132% | 0 mV | +0.051% | 0 mV |
| none | +0.079% | 88.5 mV | +0.128% | 61.2 mV | +0.129% | 91.5 mV |
| 98 pF | -0.505% | 57.4 mV | -0.078% | 19.1 mV | -0.651% | 63.7 mV |
| 293 pF | +0.602% | 21.4 mV | +0.343% | 21.7 mV | +0.336% | 23.4 mV |
| 976 pF | +0.370% | 8.9 mV | +0.237% | 10.1 mV | +0.212% | 9.6 mV |
| 1954 pF | -0.184% | 19.7 mV | +0.063% | 17.5 mV | +0.018% | 21.1 mV |
| 2931 pF | -0.166% | 14.1 mV | +0.081% | 10.2 mV | -0.022% | 15.1 mV |
| 4885 pF | -0.166% | 4.6 mV | +0.063% | 3.2 mV | +0.016% | 5.0 mV |

With an ideal supply the ring itself drifts by up to 0.13% within a pulse. Between about 100 pF and 1 nF the supply rings at 160 to 500 MHz, a period close to the pulse, and VDD changes by 10 to 25 mV from the second nanosecond to the last, which moves the frequency by up to 0.65%. With no decoupling at all the ring of pad and bond wire is fast and has died out after the first nanosecond, but VDD dips by 60 to 90 mV at the start of the pulse. From 2 nF on, every case stays within 0.3%, and the part that the droop adds to the ideal supply's drift is under 0.1%.

A host must therefore give the IP at least 2 nF between VDD and VSS within a supply loop of 1 nH or less. 2 nF passed in every case run here, but the ringing left by an earlier pulse can meet a pulse at a worse phase than in these runs, so a host with room should give more (5 nF held the droop under 5 mV) or damp the loop. The capacitance scales with the loop's inductance (2 nF for each nH), since it is the ratio that sets how far VDD rings. It can be the host's own decoupling of the rail, as long as it sits on the IP's side of the bond wire. Off-chip decoupling on the board side does not help against the bond wire. In the kit's MIM capacitor (cap_mim_m3_1, 2 fF/um2) 2 nF takes 1.0 mm2, or about 0.5 mm2 with the second MIM layer (cap_mim_m3_2) stacked on top, against 6305 um2 for the drawn core. That is too large to go inside the IP, which is why it is left to the host. A supply that holds VDD within about 12 mV from the second nanosecond of a pulse to its end (0.3% at 25 %/V) serves as well, for example a regulator close to the IP.

The decoupling runs were made on the design with a single replica finger in the DAC and the share of 0.23 pF plus the wire, before the changes above, and were not run again. `make decoupling` ran 24 transients (three cases of eight networks) in 262 CPU-seconds (253 s user and 9 s system), two at a time, and writes the tables to build/decoupling/CORNER_codeCODE.txt.

## Not run

The decoupling runs cover tt and ss_cold at code 32 and tt at code 63 only, with a plain MIM capacitance and no series resistance. A damped network, MOS decoupling with its channel resistance, a VSS bond wire (which about doubles the loop inductance) and a pulse rate with less than 5 ns between pulses were not run. The pushing bench covers code 32 only.
