# Fast GATE edge loses the first half-cycle

Our first faster sequencer drove GATE with a 16 to 24 um PMOS, which switched GATE 50 to 60 ps after gate_n at ss_cold. The ring then started about 0.13 ns earlier, but its first half-cycle at stage 1 reached only 0.94 to 0.97 V differential, against 1.04 to 1.08 V with the earlier, slow GATE. At ss_cold code 0 the first output half-cycle of the DATA 1 pulse came to 79.8% of the final amplitude, so the bench took the next half-cycle and start read 0.97 ns instead of about 0.72 ns. Moving GATE 0.16 ns later did not help (79.4%), and neither did a slower GATEB or a slower XOR enable.

The first half-cycle is always the one in which stage 1 OUTP rises, and that is the weaker half of the stage 1 swing (+1.13 V against -1.27 V in steady state at ss_cold code 0). It therefore sits only a few percent above the 80% line, and the GATE edge rate decides which side it lands on.

We drive GATE with a 3 um PMOS, which gives a 227 ps edge (10% to 90%) at ss_cold. The first half-cycle now reaches 84% to 86% of the final amplitude in the budget deck and 89% to 91% in the bench run at ss_cold code 0. The slower edge costs 20 to 35 ps from GATE to the 80% point.

These figures come from ss_cold code 0 runs of a copy of the pulse bench run deck with the sequencer and ring nodes saved, and from `signoff sim signoff/pulser.toml pulse`, all on the schematic.

With the present core, whose code 0 runs at about 2.96 GHz at ss_cold instead of 1.64 GHz, the first half-cycle no longer sits near the 80% line, and GATE is driven by a 6 um PMOS again. Start at ss_cold code 0 went from 0.618 ns to 0.497 ns, and the output stays at 0% of the final amplitude until ring1's first zero crossing at ss_cold and ff_hot (`signoff sim signoff/pulser.toml pulse --corner ss_cold --samples 0`, schematic, with ring1, GATE and XOR_EN saved in a copy of the bench).
