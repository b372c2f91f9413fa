# Pulse sequencer

The sequencer turns ON and RUN into the enables of the oscillator core. ON passes one 8/8 um inverter (on_n), and TAIL_EN is the NAND of on_n and RUN inverted, so the tails switch on two gates after the ON pin. The 32 um PMOS of that NAND drives the tail switches, and the NMOS stack has its RUN device next to ground, so a release only waits for on_n. TAIL_ENB is TAIL_EN through one inverter and drives the cancelling capacitors on the held VBN. OUT_EN is on_n through a 4/4 um inverter. It steers the output XOR from its dump pair to the data pair, so it must rise before the XOR's tail turns on.

GATE is the AND of TAIL_EN and a copy delayed by two small inverters (settling, settled). It rises about two ring stage delays after TAIL_EN at ss_cold code 0, once the forced state has reached the third stage, and it falls two gates after TAIL_EN. The GATE driver is a 3 um PMOS on purpose, which gives a 0.2 ns edge at ss_cold (see failure_gate_edge.md). GATEB is GATE through one inverter, so it falls after GATE rises and the stage 1 tail always has a path. XOR_EN, which enables the XOR's tail, is GATEB through one more inverter with a strong PMOS, so the output stays at zero until stage 1 makes its first transition (see failure_static_step.md).

| Port | Direction | Load | Function |
|---|---|---|---|
| ON, RUN | in | 16 um of gate on ON, 3 um on RUN | from the digital controller |
| TAIL_EN | out | about 160 fF with wire | ON or RUN |
| TAIL_ENB | out | about 80 fF with wire | complement of TAIL_EN |
| GATE | out | about 50 fF with wire | delayed enable of stage 1 |
| GATEB | out | about 55 fF with wire | complement of GATE, stage 1 forcing switch and the XOR_EN inverter |
| XOR_EN | out | about 60 fF with wire | XOR tail enable, one inverter after GATEB |
| OUT_EN | out | about 45 fF with wire | ON, buffered, steers the XOR off its dump pair |

Each output net carries a Cwire capacitor of 8 to 15 fF.

## Delays

The delays and the budget below were taken with the earlier oscillator core (fixed 1.2 mA tails, output short switch, code 0 at 1.64 GHz at ss_cold), before the core took its present bias. These are 50% points of the first pulse (DATA 0) of the pulse bench, code 0, taken with .meas lines in a copy of the signoff run deck that also saves the sequencer nodes. The earlier sequencer (NOR and inverter to TAIL_EN, four gates from TAIL_EN to GATE) is given for comparison.

| Corner | ON to TAIL_EN (ps) | TAIL_EN to GATE (ps) | GATE to GATEB (ps) | Release, ON to TAIL_EN (ps) | Release, ON to GATE (ps) | Release, ON to OUT_EN (ps) |
|---|---|---|---|---|---|---|
| tt | 86 (was 154) | 167 (was 216) | 35 (was 7) | 164 (was 134) | 255 (was 302) | 133 (was 151) |
| ss_cold | 110 (was 186) | 219 (was 283) | 51 (was 12) | 205 (was 173) | 324 (was 384) | 167 (was 184) |
| ff_cold | 65 (was 127) | 136 (was 175) | 19 (was -1) | 125 (was 102) | 196 (was 239) | 103 (was 144) |

TAIL_EN now releases 23 to 32 ps later, since it is pulled down through two NMOS in series, but GATE and OUT_EN release earlier, and the worst stop figure is 0.259 ns (0.268 ns before). The third ring stage reaches 90% of its forced level 189 to 196 ps after TAIL_EN at ss_cold and 143 to 148 ps at tt, so GATE comes 23 to 29 ps after that point at ss_cold and 19 to 24 ps at tt.

## Start budget

The parts below were measured on the schematic core. On the extracted core with its present XOR, start reads 0.62 to 0.73 ns, and failure_start_extracted.md gives the parts and the attempts.


The start figure of the pulse bench runs from the ON edge to the peak of the first half-cycle that reaches 80% of the final amplitude. We split it at the 50% points of TAIL_EN and GATE and at the output zero crossing that begins that half-cycle. The figures are for the first pulse (DATA 0) at ss_cold code 0, from the same decks as the delays above.

| Part | Before (ps) | After (ps) |
|---|---|---|
| ON to TAIL_EN | 186 | 110 |
| TAIL_EN to GATE | 283 | 219 |
| GATE to first output zero crossing | 157 | 170 |
| Zero crossing to 80% of the final amplitude | 229 | 245 |
| Total | 855 | 744 |

At tt code 0 the same parts are 86, 167, 115 and 192 ps (560 ps in all, 660 ps before). The gate path from ON to GATE is 140 ps shorter at ss_cold. The last two parts belong to the ring. They grew by 29 ps because the slower GATE edge starts stage 1 more gently, and they scale with the ring period, so the faster ring at code 0 will shorten them.

## Pulse bench with the earlier core

These come from `signoff sim signoff/pulser.toml pulse` on the schematic with the earlier core, after the sequencer change, with the earlier sequencer in parentheses. One run takes 9.4 s of CPU at ss_cold code 0.

| Corner, code | start (ns) | stop (ns) | swing (Vpp) | correlation |
|---|---|---|---|---|
| tt, 0 | 0.566 (0.659) | 0.168 | 0.921 | -0.9989 (-0.9985) |
| tt, 63 | 0.447 (0.540) | 0.202 | 0.810 | -0.9676 (-0.9930) |
| ss_cold, 0 | 0.751 (0.853) | 0.219 | 1.233 | -0.9999 (-0.9975) |
| ss_cold, 63 | 0.566 (0.680) | 0.259 | 0.988 | -0.9702 (-0.9965) |
| ss_hot, 0 | 0.709 (0.834) | 0.258 | 1.048 | -0.9995 (-0.9980) |
| ss_hot, 63 | 0.544 (0.671) | 0.235 | 0.680 | -0.9391 (-0.9858) |
| ff_cold, 0 | 0.443 (0.527) | 0.127 | 0.808 | -0.9998 (-0.9969) |
| ff_cold, 63 | 0.373 (0.446) | 0.141 | 0.759 | -0.9761 (-0.9905) |
| ff_hot, 0 | 0.443 (0.537) | 0.124 | 0.813 | -0.9992 (-0.9980) |
| ff_hot, 63 | 0.374 (0.455) | 0.146 | 0.617 | -0.9423 (-0.9693) |

Across the 16 mismatch runs at tt, correlation is -0.9476 at worst. The start row is still open at tt code 0 and at both slow corners, and the swing row is still open at code 63 of ss_hot, ff_cold and ff_hot. The sequencer does not set the swing.

In every run the output stays within 13% of the final amplitude until the first ring half-cycle, which reaches 89% at ss_cold code 0 and at least 92% elsewhere. Before the change, the bench counted the forced-state step at ff_hot code 63 (82% of the amplitude) as the first half-cycle.

Correlation at code 63 is lower than before. The second pulse (DATA 1) runs about 0.5% slower than the first (DATA 0) in both versions (4545 and 4521 MHz at ss_hot code 63), so the two pulses drift apart during the pulse. With the earlier start, the shift that best aligns them grows from 4 ps to 12 ps at ss_hot code 63. We have not found whether DATA or the order of the pulses sets this frequency step, and the sequencer does not change it.

## Pulse bench with the present core

With the present core the settling inverters are wider (4 um NMOS, 8 um PMOS) and GATE is driven by a 6 um PMOS again, since the first half-cycle no longer sits near the 80% line (failure_gate_edge.md). The RUN path to TAIL_EN was widened too (4 um inverter, 16 um PMOS), because a late ring start in a count is lost from the count. In the sign-off run of 2026-12-22 (schematic) start is 0.41 / 0.37 ns at tt, 0.50 / 0.44 ns at ss_cold, 0.48 / 0.44 ns at ss_hot and 0.35 / 0.31 ns at ff_cold for codes 0 / 63, and stop is at most 0.36 ns. doc/datasheet.md gives every corner.

## Checks

All the device geometries here were run through an operating point at the five corners. PMOS with 2 um fingers carry 35% less current per um than their neighbours at ff, so single 4 um fingers are used in their place.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
