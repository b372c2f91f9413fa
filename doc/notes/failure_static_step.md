# Forced state counted as a half-cycle

With the shorter gate path and the XOR tail still on GATE, the XOR passed the forced state of stage 1 to the output for the 90 to 100 ps between GATE and the first stage 1 transition. At ff_hot code 63 this step reached 89% and 92% of the final amplitude. The shorted output sits a few femtovolts on the other side of zero before the pulse, so the half-cycle search found a zero crossing in front of the step and counted it as the first half-cycle, and start read 0.28 ns against 0.38 ns for the first ring half-cycle. The earlier design had the same step at 82% in its ff_hot code 63 bench run, where it was counted too.

We now enable the XOR tail from GATEB through one inverter in osc_core.spice (xor_en). The XOR turns on about 0.1 ns after GATE at ss_cold and 55 ps after it at ff_hot code 63, close to the first stage 1 transition. In every bench run the output stays within 13% of the final amplitude until the first ring half-cycle. The enable must not come later than that transition, because the first half-cycle is then cut short. With GATEB slowed by a 1 um NMOS it fell to 61% to 64% of the amplitude at ss_cold code 0.

These figures come from ss_cold code 0 and ff_hot code 63 runs of a copy of the pulse bench run deck, and from `signoff sim signoff/pulser.toml pulse`, all on the schematic.
