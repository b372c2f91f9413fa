# Oscillator core layout

`layout/osc_core.tcl` draws osc_core in Magic from the kit's device generators, and `make layout` runs it. It writes `build/layout/osc_core.gds` and `build/layout/osc_core.spice`, the schematic for LVS. The latter is `spice/osc_core.spice` without its `Cwire_` lines, because signoff refuses ideal elements in a schematic and the drawn wires replace those estimates.

![osc_core layout](../img/osc_core_layout.png)

From left to right the core holds the data steering gates with the two dump capacitors below them, the output XOR, stages 1 to 3, the tap buffer and the dummy buffer, all inside one substrate ring. It measures 121.5 by 52.9 um, 6426 um2. Each row is one generated multi-finger device per diffusion, with metal2 straps over it, metal3 columns between rows and metal4 tracks across the core for the ring, the bias lines and the controls.

The input, forcing and steering pairs are in ABBA order, and the loads of each stage are interleaved finger by finger. The XOR quad is one diffusion in common centroid, so all four devices share the row's centre; the dump pair and the three data switches are common centroid too. Matched rows end in dummy fingers tied to the row's source net. The stage loads have eleven fingers a side, which leaves a drain at both ends, so their dummies stand in diffusions of their own. The output and input columns of each stage sit symmetrically about its centre.

## Results

`benches/osc_core_swing.sp` biases the extracted core as the DAC does at I_dac = 98 uA: 4 I_dac into a 15-unit diode for VBN_H, I_dac out of one load replica for VBP_H, and 20 uA into one unit for VBX_H. It loads each output with 100 fF, holds DATA and OUT_EN high and measures the peak-to-peak differential output from 2.5 to 4.5 ns, GATE having risen at 1.2 ns.

| Corner | Swing (Vpp) |
|---|---|
| tt | 1.45 |
| ss_cold | 1.79 |
| ss_hot | 1.32 |
| ff_cold | 1.34 |
| ff_hot | 1.23 |

Each run takes 13 to 15 s of CPU. I_dac is the same at every corner, so the ring runs at a different frequency at each: 1.8 GHz at ss_cold and 2.4 GHz at ff_hot.

## Open

In `spice/osc_core.spice` the dummy buffer's positive output and the dump pair's switch drive are both named `dump`, so they are one net, and the layout follows the schematic. In the swing bench at tt on the schematic, that node swings between 0.39 and 0.80 V during a pulse, where it should rest at VSS while OUT_EN is high. Giving the dummy buffer's output its own name in the schematic, and in the buffer's call at the end of `layout/osc_core.tcl`, would separate the two.
