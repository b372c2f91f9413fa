# Start too slow on the extracted core

On the extracted core, start reads 0.62 to 0.66 ns at tt and 0.71 to 0.73 ns at ss_cold against 0.5 ns. The schematic core with wire estimates had given 0.497 ns at ss_cold. In a tt code 0 pulse the ON pin crosses mid-supply at 1778.11 ns, TAIL_EN at 1778.20, GATE at 1778.31 and XOR_EN at 1778.39 ns. The ring is already at full swing one half-cycle after GATE, but the output only appears about 0.15 ns after XOR_EN and reaches 80% near 1778.7 ns. The data gates were sized for the old XOR, whose data switches had a third of the gate that the W=30 quad and dump pair present now, so the quad turned on and the dump pair turned off late.

Three attempts, each a copy of the pulse bench run deck at tt code 0 with the sequencer and core nodes saved:
- Data-gate buffers and the dump-enable inverter three to four times wider (PMOS W=12, NMOS W=8). dump_en falls 50 ps sooner and the output reaches 80% about 50 ps sooner. This is kept.
- XOR_EN taken from TAIL_ENB rather than GATEB, so the XOR's tail is on before GATE. The output reaches 80% about 30 ps sooner, but the forced stage 1 state reaches the output as a static step again (failure_static_step.md), so this is not kept.
- OUT_EN taken as ON and GATE together, so that the quad takes over at GATE. OUT_EN then rises 65 ps after GATE and the output is about 50 ps later, so this is not kept.

What remains is about 0.2 ns from ON to GATE and 0.3 ns from GATE to 80% of the larger output swing (1.8 Vpp at tt code 0). A shorter settling chain before GATE, or a smaller output swing at code 0, would be the next steps. The row stays pending with its best figure from the sign-off run.

The next attempts, on the XOR's enables and the data steering, are in failure_start_steering.md. With them start meets its row at every corner and code.
