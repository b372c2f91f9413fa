# Pulse sequencer

The sequencer turns ON and RUN into the enables of the oscillator core. ON passes one 8/16 um inverter (on_n), and TAIL_EN is the NAND of on_n and RUN inverted, so the tails switch on two gates after the ON pin. The 32 um PMOS of that NAND drives the tail switches, and the NMOS stack has its RUN device next to ground, so a release only waits for on_n. TAIL_ENB is TAIL_EN through one inverter and drives the cancelling capacitors on the held VBN.

settled is a light copy of the TAIL_EN gate (ON or RUN), so it rises ahead of the heavily loaded TAIL_EN. GATE is the AND of TAIL_EN and settled through a NAND and a 6 um PMOS, two gates after TAIL_EN, about 100 ps after it at ss_cold, while the forced state settles through the ring; it falls two gates after TAIL_EN. GATEB is GATE through one inverter, so it falls after GATE rises and the stage 1 tail always has a path.

XOR_EN, the enable of the output XOR's tail, is another copy of the TAIL_EN gate. The XOR's tail therefore turns on with the ring's and settles into the dump pair while the ring takes its forced state, and in a count it runs as in a pulse, so the ring sees the same load. On release it ends the output current one gate after on_n, which sets stop.

OUT_EN steers the XOR from its dump pair to its quad. It follows ON alone, three gates after on_n (s_on, oen_n and a 48 um L=0.18 PMOS), so the output stays quiet in a count, and it rises just before GATE. In osc_core a NAND and a buffer then raise DATA's quad gate, and the dump pair's gate is the NOR of the two data levels, so the quad takes the current as stage 1 makes its first transition: the settling of the XOR's tail does not reach the output, and little of stage 1's forced state does.

| Port | Direction | Load | Function |
|---|---|---|---|
| ON, RUN | in | 24 um of gate on ON, 3 um on RUN, plus the copies' inputs | from the digital controller |
| TAIL_EN | out | about 160 fF with wire | ON or RUN |
| TAIL_ENB | out | about 80 fF with wire | complement of TAIL_EN |
| GATE | out | about 50 fF with wire | delayed enable of stage 1 |
| GATEB | out | about 35 fF with wire | complement of GATE, stage 1 forcing switch |
| XOR_EN | out | about 60 fF with wire | XOR tail enable, ON or RUN |
| OUT_EN | out | about 80 fF with wire | ON, timed with GATE, steers the XOR off its dump pair |

Each output net carries a Cwire capacitor of 5 to 15 fF. The PMOS that are off in standby with the supply across them and sit off the start path (the RUN pull-up of TAIL_EN, the XOR_EN pull-up and the OUT_EN driver) are L=0.18, as are the data buffers' PMOS in osc_core; an L=0.15 pfet leaks about 200 times more at ff_hot.

## Start and stop on the extracted core

These figures come from the pulse bench of this version on the extracted core (`signoff sim signoff/pulser.toml pulse --corner C --samples 0` at each corner, 2026-12-23), and the parts from a copy of the ss_cold code 63 run deck with the sequencer and core nodes saved. The earlier column is the same measurement on the version before this change, whose start and stop figures equal those of the CI run of e10dcd8. Times run from ON's 50% point, for the first pulse (DATA 0) and the second (DATA 1).

Start budget at ss_cold code 63, in ps:

| Part | Earlier | Budget | Now, DATA 0 / DATA 1 |
|---|---|---|---|
| ON to TAIL_EN | 109 | 115 | 116 / 116 |
| TAIL_EN to GATE | 146 / 145 | 105 | 103 / 100 |
| GATE to stage 1's first zero crossing | 76 / 71 | 80 | 79 / 71 |
| that to the output leaving zero (10% of the amplitude) | 300 / 258 | 45 | 43 / 40 |
| that to the first half-cycle peak at 80% or more | 66 / 116 | 75 | 79 / 76 |
| Total (start) | 697 / 699 | 420 | 420 / 403 |

The earlier sequencer enabled the XOR's tail one gate after GATEB, so the tail's 0.1 ns of settling and a slow data path (OUT_EN through a stack of two 2 um NMOS) came after the ring had started, and the first output half-cycle came 0.3 ns after stage 1's. Now the tail has settled into the dump pair before GATE. OUT_EN rises at 182 ps, the quad's gate at 285 to 293 ps, and the dump pair's gate falls at 321 to 331 ps, as stage 1 crosses zero at 287 to 298 ps. The bench's start at ss_cold code 63 is 0.4195 ns.

Stop budget at ss_cold code 63, in ps from ON's falling 50% point:

| Part | Earlier | Budget | Now |
|---|---|---|---|
| ON to on_n | 163 to OUT_EN | 140 | 135 |
| on_n to XOR_EN falling | (XOR_EN at 699, after GATEB) | 85 | 84 |
| XOR_EN to the XOR's tail below 10% of its voltage | - | 30 | 25 to 28 |
| that to the output below 10% of the amplitude (stop) | 475 to 479 | 80 | 318 to 323 |

The output now decays once the tail current ends, with the quad still steered; earlier it waited for the data path to steer it back to the dump pair. The data path lets go slowly: OUT_EN falls 0.70 ns after ON at ss_cold, since its release devices are small beside the start-edge devices they share nodes with, and the dump pair's gate is back high 1.34 to 1.40 ns after ON at ff, 1.61 to 1.66 ns at tt and 2.03 to 2.26 ns at ss (copies of the run decks above). A pulse that starts sooner than that would find the quad still on, so the datasheet asks for ON low for at least 2.5 ns. Faster release devices would load the start edge's nodes, and were not tried. ON's inverter has an 8 um PMOS under about 75 um of gate, which makes its 135 ps the largest part left.

Pulse bench of this version (extracted core):

| Corner | start, codes 0 / 32 / 63 (ns) | stop, worst (ns) | swing, worst (Vpp) | chirp, worst (%) | correlation, worst |
|---|---|---|---|---|---|
| tt | 0.397 / 0.369 / 0.339 | 0.287 | 1.449 | 0.126 | -0.9911 |
| ss_cold | 0.461 / 0.437 / 0.420 | 0.337 | 1.338 | 0.069 | -0.9822 |
| ss_hot | 0.453 / 0.432 / 0.413 | 0.349 | 0.824 | 0.136 | -0.9562 |
| ff_cold | 0.327 / 0.303 / 0.290 | 0.235 | 1.459 | 0.071 | -0.9986 |
| ff_hot | 0.331 / 0.310 / 0.293 | 0.242 | 1.256 | 0.091 | -0.9936 |

In copies of the run decks at codes 0 and 63 with the core nodes saved, the first output half-cycle reaches 0.86 of the final amplitude or more (0.86 at ss_hot code 63, DATA 0). Until stage 1's first zero crossing the output stays within 11% of the amplitude (ff_cold code 0, DATA 0) and within 1% at tt, ss_cold and ss_hot, so at fast devices the quad takes over just before stage 1's first transition and a small part of the forced state shows. The correlation at ss_hot code 63 fell from -0.989 to -0.956. There the DATA 0 pulse, the first after the hold, starts 18 ps after the DATA 1 pulse; we did not find which part of the change moved the correlation.

## Chirp within a pulse

The pulse bench prints `chirp_pct`: the frequency in the last nanosecond of each pulse against its second nanosecond, each from a least-squares line through the output's zero crossings, as a magnitude, the larger of the two pulses. The row `chirp` holds it to 0.2% at codes 0, 32 and 63 at every corner. At review a pulse at code 32 fell by 0.66% at ss_cold; in this version it is at most 0.136% (ss_hot code 63) and 0.053% at ss_cold code 32. In runs of an earlier cut of this version, the held VBN_H and VBP_H settled within 0.6 ns of ON and moved by less than 0.05 mV after that (ss_hot and ss_cold code 63, tt code 0), and the ring's and the XOR's tail nodes were flat from 0.5 ns on (ss_hot code 63). What remains moves by up to 0.1% from one cycle to the next (in an earlier run at tt code 32 the DATA 1 pulse ran 3372 to 3382 MHz over its second nanosecond), close to the resolution of the simulator's 17 to 20 ps steps on a 0.3 ns period, so no one part settling was found. At slow devices and 1.9 V the chirp reaches 0.53% at code 0 (doc/notes/crossings.md): there the ring itself settles over its first 2 ns, and this change made it larger.

## Delays

The delays and the budget below were taken with the earlier oscillator core (fixed 1.2 mA tails, output short switch, code 0 at 1.64 GHz at ss_cold), before the core took its present bias. These are 50% points of the first pulse (DATA 0) of the pulse bench, code 0, taken with .meas lines in a copy of the signoff run deck that also saves the sequencer nodes. The earlier sequencer (NOR and inverter to TAIL_EN, four gates from TAIL_EN to GATE) is given for comparison.

| Corner | ON to TAIL_EN (ps) | TAIL_EN to GATE (ps) | GATE to GATEB (ps) | Release, ON to TAIL_EN (ps) | Release, ON to GATE (ps) | Release, ON to OUT_EN (ps) |
|---|---|---|---|---|---|---|
| tt | 86 (was 154) | 167 (was 216) | 35 (was 7) | 164 (was 134) | 255 (was 302) | 133 (was 151) |
| ss_cold | 110 (was 186) | 219 (was 283) | 51 (was 12) | 205 (was 173) | 324 (was 384) | 167 (was 184) |
| ff_cold | 65 (was 127) | 136 (was 175) | 19 (was -1) | 125 (was 102) | 196 (was 239) | 103 (was 144) |

TAIL_EN now releases 23 to 32 ps later, since it is pulled down through two NMOS in series, but GATE and OUT_EN release earlier, and the worst stop figure is 0.259 ns (0.268 ns before). The third ring stage reaches 90% of its forced level 189 to 196 ps after TAIL_EN at ss_cold and 143 to 148 ps at tt, so GATE comes 23 to 29 ps after that point at ss_cold and 19 to 24 ps at tt.

## Start budget

The parts below were measured on the schematic core with the earlier sequencer. The section above gives the extracted core now.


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

## Pulse bench with the present core, earlier sequencer

With the present core and the sequencer before this change, the settling inverters were wider (4 um NMOS, 8 um PMOS) and GATE was driven by a 6 um PMOS again, since the first half-cycle no longer sits near the 80% line (failure_gate_edge.md). The RUN path to TAIL_EN was widened too (4 um inverter, 16 um PMOS), because a late ring start in a count is lost from the count. In the sign-off run of 2026-12-22 (schematic) start is 0.41 / 0.37 ns at tt, 0.50 / 0.44 ns at ss_cold, 0.48 / 0.44 ns at ss_hot and 0.35 / 0.31 ns at ff_cold for codes 0 / 63, and stop is at most 0.36 ns. The section on the extracted core above gives this version.

## Checks

All the device geometries here were run through an operating point at the five corners. PMOS with 2 um fingers carry 35% less current per um than their neighbours at ff, so single 4 um fingers are used in their place.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
