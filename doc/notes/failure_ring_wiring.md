# Drawn ring far slower than the schematic

The first layout of osc_core put 54 to 62 fF of wiring on each ring net, because the ring nets ran on metal4 tracks across the whole 121 um core. The schematic had estimated 6 fF. Extracted, the ring ran at 2.43 GHz at tt and code 63, against 4.06 GHz on the schematic without wire estimates, and 2.69 GHz with 55 fF added to each ring node of the schematic, so the wiring explains most of the loss.

The schematic now carries 12 fF per ring node, the target for the routing, and the DAC range and the XOR loads were set with it. The drawn core must bring its ring nets to that before the pulser's extracted rows can move onto it.

These figures come from `signoff extract signoff/osc_core.toml osc_core` and `python3 sweeps/code_sweep.py tt` with the extracted and the schematic core.

## Closed

The second layout still carried 34 to 38 fF of wiring on each ring net and ran about 23% slower than the schematic. The ring was then made lighter rather than its wiring shorter. The output XOR takes the ring on one lower pair instead of its quad and dump pair (one gate on each ring1 net instead of three), the forcing pair shrank from W=16 to W=3, the gate pads on ring2 and ring3 from W=30 to W=16, and the loads went to ten fingers (a load-to-tail ratio of 0.63). The DAC current was raised to 95 to 140 uA to put the span back. The drawn core now carries 31 to 35 fF on each ring net and spans 2746 to 3018 MHz at code 0 and 3778 to 4265 MHz at code 63 over the five corners, extracted (`python3 sweeps/code_sweep.py CORNER --extracted 0 63`). The pulser's rows run on the extracted core.
