# Oscillator core layout

`layout/osc_core.tcl` draws osc_core in Magic from the kit's device generators, and `make layout` runs it. It writes `build/layout/osc_core.gds` and `build/layout/osc_core.spice`, the schematic for LVS. The latter is `spice/osc_core.spice` without its `Cwire_` lines, because signoff refuses ideal elements in a schematic and the drawn wires replace those estimates.

![osc_core layout](../img/osc_core_layout.png)

From left to right the core holds the data steering gates with the two dump capacitors below them, the output XOR, stages 1 to 3, the dummy buffer and the tap buffer, all inside one substrate ring. It measures 121.5 by 52.9 um, 6426 um2. Each row is one generated multi-finger device per diffusion, with metal2 straps over it, metal3 columns between rows and metal4 tracks across the core for the ring, the bias lines and the controls.

The generator draws no metal1 on the source and drain contacts. Each contact takes a single mcon and via under its own strap, so the contacts no longer form a comb of metal1 strips beside the ring's drains. Ring straps and gate tracks are 0.3 um wide and end at their own contacts and fingers, and rows with ring gates space their tracks 0.8 um apart. Each stage takes its inputs left of its centre and its outputs right of it, so the metal4 pair from one stage to the next ends where the next one starts: ring1 and ring2 share one pair of heights, and ring3, which runs back from stage 3 to stage 1 and the dummy buffer, has a pair of its own below them. The dummy buffer stands before the tap buffer, which shortens ring3 by 12 um and lengthens ring2 by as much.

The input, forcing and steering pairs are in ABBA order, and the loads of each stage are interleaved finger by finger. The XOR quad is one diffusion in common centroid, so all four devices share the row's centre; the dump pair and the three data switches are common centroid too. Matched rows end in dummy fingers tied to the row's source net. The stage loads have eleven fingers a side, which leaves a drain at both ends, so their dummies stand in diffusions of their own. The outputs' columns of each stage sit 1.0 and 2.2 um right of its centre and the inputs' 1.0 and 2.2 um left of it, so the two halves of each ring net have equal columns and their tracks differ only in length.

## Results

The wiring capacitance of each ring net is the sum of the C lines on it in the extracted layout (`signoff extract signoff/osc_core.toml osc_core`, build/extracted/osc_core.spice). Before is the earlier layout, with straps and tracks the full width of each row, metal1 on every contact and one metal4 track a net at 0.8 um pitch; after is this one.

| Net | Before (fF) | After (fF) |
|---|---|---|
| ring1p | 54.5 | 36.7 |
| ring1n | 54.7 | 34.6 |
| ring2p | 54.2 | 35.8 |
| ring2n | 56.2 | 34.2 |
| ring3p | 62.4 | 37.9 |
| ring3n | 60.2 | 38.1 |

The six now lie within 10% of each other, but they are three times the 12 fF that the ring can carry. Extracted piece by piece, a ring net holds about 14 fF in the driving stage's own load, input and forcing rows, 7 fF in the next stage's input row, 11 fF in the XOR's quad and dump pair or 9 to 11 fF in a buffer's input and gate-load rows, and 4 to 8 fF in its metal4 tracks. Much of the first three lies in the devices themselves, where each drain's local interconnect strip runs between its neighbours' source strips and gates. Shorter contacts, with a strip of local interconnect up to each strap, would remove a few femtofarads more at the cost of some source and drain resistance that a C-only extraction does not show.

With the bias of the swing bench below, at tt, the extracted ring now runs at 2.52 GHz, against 2.20 GHz for the previous layout.

`benches/osc_core_swing.sp` biases the extracted core as the DAC does at I_dac = 98 uA: 4 I_dac into a 15-unit diode for VBN_H, I_dac out of one load replica for VBP_H, and 20 uA into one unit for VBX_H. It loads each output with 100 fF, holds DATA and OUT_EN high and measures the peak-to-peak differential output from 2.5 to 4.5 ns, GATE having risen at 1.2 ns.

| Corner | Swing (Vpp) |
|---|---|
| tt | 1.79 |
| ss_cold | 2.17 |
| ss_hot | 1.61 |
| ff_cold | 1.52 |
| ff_hot | 1.39 |

These come from the clean-clone CI run of 2026-12-22 (`signoff run signoff/osc_core.toml`, extracted layout), with the XOR loads at W=24 L=0.18. Each run takes 16 to 19 s. I_dac is the same at every corner, so the ring runs at a different frequency at each: 2.25 GHz at ss_cold, 2.52 GHz at tt and 2.85 GHz at ff_hot in an earlier extracted run of the same bench, before the XOR loads moved to L=0.18. The tap outputs carry 20 fF each in place of the divider.

## Open

Extracted, the ring is still too slow for the pulser's rows. With the DAC as it is, `python3 sweeps/code_sweep.py` on the extracted core gave 2197 to 2420 MHz at code 0 and 2913 to 3424 MHz at code 63 over the five corners, so code 63 stays under 3670 MHz at tt, ff_cold and ff_hot. Raising the DAC current by 30% lifted ff_cold's code 63 only to 3602 MHz, and at ss_hot the ring then stopped oscillating at code 63. The pulser's rows marked extracted are therefore still judged on the schematic core, with 12 fF of wiring on each ring node, and signoff/pending says so. Closing the gap needs a smaller ring (less device capacitance per unit of current) or a tighter drawn core, not more current.

The dump-pair enable was named like the dummy buffer's output in the first version of the schematic, which joined the two nets (failure_dump_net.md). It is dump_en in both now.
