# Oscillator core layout

`layout/osc_core.tcl` draws osc_core in Magic from the kit's device generators, and `make layout` runs it and writes `build/layout/osc_core.gds`. LVS compares it with spice/osc_core.spice, which carries no wire estimates. Every bench of the pulser runs on its extraction, and signoff/osc_core.toml signs the core off on its own.

![osc_core layout](../img/osc_core_layout.png)

From left to right the core holds the data steering gates with the two dump capacitors below them, the output XOR, stages 1 to 3, the dummy buffer and the tap buffer, all inside one substrate ring. It measures 121.2 by 52.0 um, 6305 um2. Each row is one generated multi-finger device per diffusion, with metal2 straps over it, metal3 columns between rows and metal4 tracks across the core for the ring, the bias lines and the controls.

The generator draws no metal1 on the source and drain contacts. Each contact takes a single mcon and via under its own strap, so the contacts do not form a comb of metal1 strips beside the ring's drains. Ring straps and gate tracks are 0.3 um wide and end at their own contacts and fingers, and rows with ring gates space their tracks 0.8 um apart. Each stage takes its inputs left of its centre and its outputs right of it, so the metal4 pair from one stage to the next ends where the next one starts: ring1 and ring2 share one pair of heights, and ring3, which runs back from stage 3 to stage 1 and the dummy buffer, has a pair of its own below them.

The input, forcing and steering pairs are in ABBA order, and the ten loads of each side are interleaved in one diffusion with a dummy at each end. The XOR has four rows above its tail: the output and dump loads, the quad and dump pair in two diffusions (one for each lower drain, 7.5 um fingers), a substrate tie, and the regular-threshold lower pair (ABBAAB) beside its tail switch. Matched rows end in dummy fingers tied to the row's source net. The data steering gates keep their ten columns at the left, where the DATA and OUT_EN ports and the data tracks meet them, and their rows run 18 um to the right towards the XOR: the NAND PMOS, the 48 um L=0.18 data buffers with the dump enable's PMOS stack, the four NAND stacks of each side beside the dump enable's pull-downs (one W=4 diffusion, the stacks' inner nodes joined by a strap), and the buffers' NMOS with the DATA inverter. The first drawing of the wider rows failed DRC: the steering columns came within 1.34 um of the dump capacitors (capm.11), and the nwell drawn over the 6 um buffer fingers ended inside their diffusion, closer than 1.27 um to the device's own well (nwell.2a). The two dump capacitors now sit 2.5 um lower than before this change, and the nwell ends 0.6 um below the buffers' diffusion. Tails are W=5 L=0.5 fingers: twelve in each stage, forty in the XOR and four in each buffer, the same finger as the bias diodes in bias_dac. The outputs' columns of each stage sit 1.0 and 2.2 um right of its centre and the inputs' 1.0 and 2.2 um left of it, so the two halves of each ring net have equal columns and their tracks differ only in length.

## Results

The wiring capacitance of each ring net is the sum of the C lines on it in the extracted layout (`signoff extract signoff/osc_core.toml osc_core`, build/extracted/osc_core.spice). The first layout had straps and tracks the full width of each row, metal1 on every contact and one metal4 track a net at 0.8 um pitch. The second was the compacted routing of the earlier core, and the present one carries the lighter ring.

Magic writes each finger as its own transistor, 448 in all, and the pulser benches simulate the core many times over. `make layout` therefore also writes build/layout/osc_core_merged.spice, in which scripts/merge_fingers.py joins the fingers that are exactly alike (same nets in either orientation, same size and same junctions) into one kit device with m and mult set to their count. That leaves 125 devices and every capacitor as extracted. signoff/pulser.toml names this netlist as the core's extraction, and signoff/osc_core.toml keeps Magic's own. At tt the tuning bench gives the same frequencies within 0.04% at every code and the pulse bench the same figures within 1%, against the per-finger netlist (doc/notes/failure_nf_merge.md). At ss_cold one code (12) reads 0.33% lower than with the per-finger netlist, with the idle step at 10 ns or 20 ns alike, while the codes around it agree within 0.1%, so that corner's largest step reads 0.98% in place of 0.68% and its smallest 0.22% in place of 0.42%. Its cause was not found in this run.

| Net | First layout (fF) | Second (fF) | Present (fF) |
|---|---|---|---|
| ring1p | 54.5 | 36.7 | 34.7 |
| ring1n | 54.7 | 34.6 | 34.1 |
| ring2p | 54.2 | 35.8 | 32.0 |
| ring2n | 56.2 | 34.2 | 31.1 |
| ring3p | 62.4 | 37.9 | 34.1 |
| ring3n | 60.2 | 38.1 | 35.0 |

Extracted piece by piece (second layout), a ring net holds about 14 fF in the driving stage's own load, input and forcing rows, 7 fF in the next stage's input row, 9 to 11 fF in the XOR or a buffer's input and gate-load rows, and 4 to 8 fF in its metal4 tracks. Much of that lies in the devices themselves, where each drain's local interconnect strip runs between its neighbours' source strips and gates. The wiring stayed near 35 fF, so the cure was a lighter ring (failure_ring_wiring.md). The extracted netlist has one device per finger, 446 in all.

`benches/osc_core_swing.sp` biases the extracted core as the DAC does at I_dac = 128 uA, near the channel at tt: 4 I_dac into three tail fingers for VBN_H, I_dac out of one load replica for VBP_H, and 100 uA into one tail finger for VBX_H. It loads each output with 100 fF, holds DATA and OUT_EN high and measures the peak-to-peak differential output from 2.5 to 4.5 ns, GATE having risen at 1.2 ns.

| Corner | Swing (Vpp) |
|---|---|
| tt | 1.84 |
| ss_cold | 2.03 |
| ss_hot | 1.60 |
| ff_cold | 1.66 |
| ff_hot | 1.44 |

These come from `signoff run signoff/osc_core.toml` of 2026-12-22 06:20 (extracted layout), which also gave DRC clean, LVS matched and the planted layout fault caught.

The tap outputs carry 20 fF each in place of the divider.

The dump-pair enable was named like the dummy buffer's output in the first version of the schematic, which joined the two nets (failure_dump_net.md). It is dump_en in both now.
