# Output swing at the top code

After the bias change the XOR gave 0.74 Vpp at ss_hot and 0.79 Vpp at ff_hot at code 63 (about 4.1 to 4.3 GHz), below the 0.9 Vpp we aim for. The 180 um short switch loaded each output with its junction and overlap capacitance. We tried:

| Change | ss_hot, code 63 (Vpp) | ff_hot, code 63 (Vpp) | Kept |
| --- | --- | --- | --- |
| Short switch halved to 90 um | 0.80 | 0.83 | no, the residual during a count would double |
| XOR tail 4 mA, loads 35 um | 0.68 | 0.78 | no |
| Quad 30 um, short 90 um | 0.91 | 0.86 | no, same residual problem |
| Dump pair in place of the short, loads 28 um | 0.85 | 0.86 | yes |
| Loads 24 um | 0.90 | 1.03 | yes |
| Loads 21 um, with the 12 fF ring wire estimate | 0.92 | 1.17 | no, the drawn XOR's load rows hold 8 fingers a side |
| Loads 24 um at L=0.18, with the 12 fF ring wire estimate | 0.95 | 1.14 | yes |

The swing was mostly lost to the load's DC drop, not to the output pole, which is why narrower loads helped and wider ones did not. The dump pair takes the tail current during a count, so the outputs sit at VDD and the short switch is gone. Its drains carry the same loads as the outputs and a 150 fF MIM capacitor each, which keeps the count frequency within -0.59% to +0.84% of the pulse frequency over the corners and codes (`make sweeps`).

The last row comes from `make sweeps`, the others from exploration runs of the same deck before it was committed, all on the schematic. The sign-off run gives 0.89 Vpp at ss_hot code 63 on held bias.
