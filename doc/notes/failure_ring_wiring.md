# Drawn ring far slower than the schematic

The first layout of osc_core put 54 to 62 fF of wiring on each ring net, because the ring nets ran on metal4 tracks across the whole 121 um core. The schematic had estimated 6 fF. Extracted, the ring ran at 2.43 GHz at tt and code 63, against 4.06 GHz on the schematic without wire estimates, and 2.69 GHz with 55 fF added to each ring node of the schematic, so the wiring explains most of the loss.

The schematic now carries 12 fF per ring node, the target for the routing, and the DAC range and the XOR loads were set with it. The drawn core must bring its ring nets to that before the pulser's extracted rows can move onto it.

These figures come from `signoff extract signoff/osc_core.toml osc_core` and `python3 sweeps/code_sweep.py tt` with the extracted and the schematic core.
