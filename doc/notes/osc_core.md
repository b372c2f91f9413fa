# Oscillator core

The core is a three-stage CML ring (`cml_stage`) with an output XOR (`cml_xor`) on stage 1, a tap buffer on stage 2 and a dummy buffer on stage 3. Each stage has triode PMOS loads on the held bias VBP_H, an lvt input pair, and a forcing pair that holds OUTP low while GATE is low. Only stage 1 is gated, so when GATE rises the ring always starts from the same state. The XOR (3.2 mA, about 200 ohm PMOS loads with grounded gates) carries the ring on its upper quad and DATA on the lower pair. The tap and dummy buffers are 0.4 mA pairs padded with gate-only devices, which keeps the three stage delays within 1% of each other (39.4, 39.5 and 39.5 ps at tt, code 63). The dummy outputs carry gate loads in place of the divider and wire on the tap.

The XOR tail is enabled by xor_en, which is GATEB through one inverter, so the XOR turns on close to the first transition of stage 1 and the output shows no step from the forced ring state (see failure_static_step.md).

During a calibration run (OUT_EN low) the XOR keeps its data state and a 180 um PMOS (XSHORT) shorts OUTP to OUTN. We tried the other option first, turning both data switches on so the two paths cancel, but the idle half of the quad then adds gate capacitance to stage 1 and the ring ran 2.6% slower than in a pulse. With the short, the calibration and pulse frequencies agree within 0.2%, the resolution of the bench, at the cost of about 8% output amplitude.

Each stage tail is 60 bias units (1.2 mA), not the 20 units first planned. With 0.4 mA the ring could not drive the quad of the XOR above 0.35 Vpp at 4.2 GHz (see failure_ring_drive.md). The core therefore draws 5.4 to 8.1 mA, above the 5.5 mA target.

| Port | Direction | Level | Driven by |
|---|---|---|---|
| OUTP, OUTN | out | CML, about 1.0 Vpp differential into 100 fF per side | to the pulse driver |
| TAPP, TAPN | out | CML, 0.3 to 0.5 V single-ended below VDD | to the divide-by-two |
| DATA | in | CMOS, static during a pulse | digital |
| GATE, GATEB, TAIL_EN, OUT_EN | in | CMOS, GATEB also enables the XOR | pulse_seq |
| VBN_H, VBP_H | in | held bias, about 0.95 V and 0.6 to 0.8 V | bias_hold |

## Results

These come from an exploration pulse testbench that is not part of the repository. It uses ideal bias, made by 20 uA into a unit diode and I_dac into the replica, with 1 uF on both nodes. ON and RUN have 70 ps edges through 100 ohm, and the outputs are loaded with 100 fF. Codes 0 and 63 are 40 uA and 87.25 uA (see tuning_sweep.md). Each run takes 4.2 to 5.6 s of CPU.

| Corner, code | f (MHz) | OUTP-OUTN (Vpp) | ON to 80% (ps) | ON off to 10% (ps) | Core current (mA) | Residual, RUN only |
|---|---|---|---|---|---|---|
| tt, 0 | 2160 | 0.91 | 640 | 226 | 5.94 | 35 mV, 7.8% |
| tt, 63 | 4223 | 0.94 | 524 | 186 | 7.97 | 39 mV, 8.3% |
| ss_cold, 0 | 1661 | 1.20 | 822 | 252 | 5.36 | 46 mV, 7.7% |
| ss_cold, 63 | 3987 | 1.10 | 650 | 230 | 7.70 | 50 mV, 9.2% |
| ff_cold, 0 | 3284 | 0.78 | 496 | 156 | 6.84 | 31 mV, 7.9% |
| ff_cold, 63 | 4611 | 0.84 | 432 | 178 | 8.10 | 33 mV, 7.9% |

The residual is the peak of |OUTP-OUTN| with RUN high and ON low, relative to the peak pulse amplitude. It includes the step when GATE rises, which is no larger than the steady residual. The rise times were taken with the earlier sequencer, with 136 ps from ON to TAIL_EN and 210 ps from TAIL_EN to GATE at tt, and with the XOR tail on GATE. The present start figures are in pulse_seq.md. DATA low gives the exact inverse of DATA high at the same frequency. Amplitude at ff_cold code 0 is 0.78 Vpp, just under the 0.8 Vpp that the swing row asks for at both ends of the code range, so that row stays open.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
