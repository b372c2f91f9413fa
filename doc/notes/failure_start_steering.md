# Start: attempts on the XOR's enables and the data steering

Start read 0.70 ns at ss_cold code 63 on the extracted core, and 0.78 ns at ss_hot code 63. A copy of the ss_cold code 63 pulse bench run deck with the sequencer and core nodes saved showed where the time went. GATE rose at 255 ps and stage 1 crossed zero at 330 ps, but the output left zero only at 630 ps. The XOR's tail turned on one gate after GATEB (XOR_EN at 355 ps), and OUT_EN passed a NAND whose NMOS stack was two 2 um devices into the larger buffers. The quad's gate therefore rose between 450 and 600 ps.

The design kept is in pulse_seq.md: XOR_EN as a copy of the TAIL_EN gate, OUT_EN three gates after on_n, wider NAND stacks and buffers in osc_core, and the dump pair's gate as the NOR of the data levels.

Each attempt below was a copy of a pulse bench run deck, with the sequencer replaced or the extracted core's devices resized in the copy, unless it names a bench run. The figures are start at ss_cold or ss_hot, codes 0 and 63, and the first output half-cycle as a share of the final amplitude. The first three attempts ran without `set ngbehavior=hsa`, which the sign-off's own runs set. The unchanged deck gave the same start at ss_cold code 63 either way (0.694 against 0.697 ns), but at ss_hot code 63 its swing read 10% lower, so their figures compare only among themselves.

- **Wider NAND stacks alone (8 um).** Start fell from 0.70 to 0.58 ns at ss_cold code 63. The XOR's tail still settled after GATE, so this alone was not enough. Kept, at 16 um.
- **XOR_EN from ON's inverter, OUT_EN from GATE's NAND through a NOR with on_n.** OUT_EN rose through the NOR's two 16 um PMOS in series, 14 ps after GATE, and GATE itself came 40 ps later under the NOR's load. Start 0.63 to 0.75 ns. Not kept.
- **settled taken from on_n alone**, so the wait for the forced state starts from ON. GATE came 30 ps sooner. With the slow data path the first half-cycle fell to 0.46 to 0.61, and start read 0.66 to 0.69 ns. Read again, this version would also never raise GATE in a count, where ON is low. settled is now a light copy of the TAIL_EN gate (ON or RUN). Kept in that form.
- **A weak dump inverter (2 um NMOS), or the original 8 um one.** With the weak one, the dump pair was still on 100 ps after the quad's gate rose and shared the tail current. Start at ss_hot code 63 read 0.54 ns, with first half-cycles of 0.56 and 0.64. With 8 um the dump pair let go before the quad took over, and the XOR's tail node sagged in the gap (from 0.33 to 0.06 V at ss_cold in a run without the setting above). Start at ss_hot code 63 read 0.54 to 0.55 ns, with first half-cycles of 0.41 and 0.48. Neither was kept.
- **The dump pair's gate pulled down by the data levels, with a pull-up on OUT_EN.** When OUT_EN rose before the XOR's tail had settled, the pull-up was already off. The dump pair's gate then floated and followed its sources down as the tail turned on, and the quad's gate rose 140 ps late. Start read 0.60 to 0.65 ns. The gate is now a static NOR of the data levels. Kept in that form.
- **NOR data gates on an active-low enable**, to save the buffer. The two 24 um PMOS in series took 200 ps to raise the quad's gate. At the slow corners start read 0.48 to 0.63 ns, with first half-cycles down to 0.45. Not kept.
- **A faster GATE (12 um PMOS).** Stage 1 crossed zero 27 ps sooner. The output then left zero 80 to 90 ps after it at code 63, and the first half-cycle fell to between 0.34 and 0.86. Start read 0.44 to 0.63 ns. Not kept.
- **L=0.15 data buffers of 36 um with 6 um on GATE and OUT_EN through a NAND.** Start read 0.409 to 0.421 ns at ss_cold code 63 in `signoff sim signoff/pulser.toml pulse` runs, with every start at or below 0.470 ns. But the buffers are off in standby with the supply across them. In an operating point at ff_hot, the steering gates alone leaked 2.2 uW, against 1.0 uW before, which would take the standby above 5 uW. The buffers are now L=0.18 at 48 um, and the steering gates leak 0.01 to 0.10 uW by DATA. Not kept.
- **The same with L=0.18 buffers of 40 um.** Start at ss_hot read 0.52 ns at code 63 and 0.57 ns at code 32 in the bench, a half-cycle later than the rest, so the first half-cycle there was under 80% of the amplitude. Not kept.
- **GATE at 5 um with the 48 um L=0.18 buffers and OUT_EN through a NAND.** Every start was at or below 0.485 ns, and the first half-cycles were 0.89 or more. But start was 0.441 ns at ss_cold code 63, and the divider count at tt code 63 rose to 1.53. Not kept.
- **ON's inverter with 24 um NMOS, or the TAIL_EN PMOS at 40 um**, on that version. The first left the slower pulse at ss_cold code 63 at 0.442 ns. The second brought it to 0.433 ns, 8 ps sooner, but adds gate to on_n and lengthens stop at ss_hot code 63 from 0.345 to 0.358 ns. Not kept.

In the present version OUT_EN is one inverter on s_on, so it no longer waits on the GATE NAND's inputs, and GATE is back at 6 um. In the bench runs given in pulse_seq.md, start is 0.4195 ns at ss_cold code 63 and at most 0.461 ns, and the first half-cycle is 0.86 of the amplitude or more.
