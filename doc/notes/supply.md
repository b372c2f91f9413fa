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
| ideal supply | +0.039% | 0 mV | +0.053% | 0 mV | +0.074% | 0 mV |
| none | +0.062% | 137.2 mV | -0.019% | 94.5 mV | -0.009% | 141.6 mV |
| 98 pF | -1.014% | 78.6 mV | -0.267% | 29.3 mV | -1.150% | 85.1 mV |
| 293 pF | +0.464% | 21.4 mV | +0.392% | 25.0 mV | +0.252% | 23.5 mV |
| 976 pF | +0.395% | 9.2 mV | +0.192% | 8.6 mV | +0.187% | 9.9 mV |
| 1954 pF | -0.234% | 19.4 mV | -0.058% | 17.2 mV | -0.043% | 20.8 mV |
| 2931 pF | -0.182% | 14.5 mV | +0.028% | 10.8 mV | -0.098% | 15.6 mV |
| 4885 pF | +0.089% | 5.1 mV | +0.045% | 3.4 mV | +0.010% | 5.5 mV |

These come from `make decoupling` on the present design (commit cabd5f5 with the drift measured as the pulse bench's chirp, a least-squares line through each nanosecond's zero crossings, extracted core, 2026-12-23). With an ideal supply the ring itself drifts by up to 0.07% within a pulse. Between about 100 pF and 1 nF the supply rings near the pulse's own length, and the frequency moves by up to 1.15% within a pulse. With no decoupling at all the ring of pad and bond wire has died out after the first nanosecond, but VDD dips by 95 to 140 mV at the start of the pulse. With 2 nF every case stays within 0.24%, and with 3 nF within 0.19%, under the chirp row's 0.2%.

A host must therefore give the IP at least 3 nF between VDD and VSS within a supply loop of 1 nH or less to hold a pulse within the chirp row's 0.2%; 2 nF holds it within 0.24%. 3 nF passed in every case run here, but the ringing left by an earlier pulse can meet a pulse at a worse phase than in these runs, so a host with room should give more (5 nF held the droop under 6 mV) or damp the loop. The capacitance scales with the loop's inductance (3 nF for each nH), since it is the ratio that sets how far VDD rings. It can be the host's own decoupling of the rail, as long as it sits on the IP's side of the bond wire. Off-chip decoupling on the board side does not help against the bond wire. In the kit's MIM capacitor (cap_mim_m3_1, 2 fF/um2) 3 nF takes 1.5 mm2, or about 0.75 mm2 with the second MIM layer (cap_mim_m3_2) stacked on top, against 6305 um2 for the drawn core. That is too large to go inside the IP, which is why it is left to the host. A supply that holds VDD within about 7 mV from the second nanosecond of a pulse to its end (0.2% at 29 %/V) serves as well, for example a regulator close to the IP.

The first decoupling runs, on the design with a single replica finger in the DAC and the share of 0.23 pF plus the wire, and with the drift taken from the first and last zero crossings, gave the same conclusion at 2 nF (within 0.3%). `make decoupling` ran 24 transients (three cases of eight networks) in 275 CPU-seconds (266 s user and 9 s system), two at a time, and writes the tables to build/decoupling/CORNER_codeCODE.txt.

## Not run

The decoupling runs cover tt and ss_cold at code 32 and tt at code 63 only, with a plain MIM capacitance and no series resistance. A damped network, MOS decoupling with its channel resistance, a VSS bond wire (which about doubles the loop inductance) and a pulse rate with less than 5 ns between pulses were not run. The pushing bench covers code 32 only.
