# Long-channel tail copy broke the tracking

The design review found that the four L=0.15 copies that feed the tail diode sit at VDD - VBN, not at their gate voltage, so they carry 0.8 to 1.15 times the DAC current across the corners. We moved the DAC onto a long-channel diode (W=64 L=0.5) with four long copies, and kept a short finger, fed back from VBN, only to set VBP. The tail-to-DAC ratio then held within 2%, but the corners spread apart: code 0 ran from 2470 MHz at ss_cold to 3334 MHz at ff_hot, and the channel needed about 1.5 times more current at ss_cold than at ff_hot, against the 1.35 that the step rows allow.

The copies' error is a supply-dependent tilt that raises the load ratio at 1.7 V and lowers it at 1.9 V, and that tilt is what pulls the slow and fast corners together. We went back to the short copies and check the tilt at the supply crossings instead (crossings.md).

A first try with a W=8 L=1 diode also left the DAC node at 0.15 V at ss_cold code 63, with every sink in triode, which is why the long diode had to be 64 um wide.

These figures come from `python3 sweeps/code_sweep.py CORNER` on the schematic.
