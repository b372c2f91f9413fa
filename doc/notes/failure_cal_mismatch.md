# Calibration frequency differed from the pulse frequency

Our first quiet mode turned both data switches of the XOR on while OUT_EN was low, so the two paths cancel. The residual was under 1%, but the ring ran 2.6% slower than during a pulse (2953 MHz against 3030 MHz at tt). In a pulse, the idle half of the quad is cut off and adds little gate capacitance. In the cancel mode it carries half the current and adds roughly 15 fF to each stage 1 node. The Miller terms of the two halves cancel in both modes, so only the gate-source capacitance differs.

We now keep the data state and short OUTP to OUTN with a 180 um PMOS. The two frequencies agree within the bench resolution, and the residual is 7.7% to 9.1% of the amplitude.

A related bench problem was that without capacitance on VBP and VBN the ring kicked the bias nodes, and the period drifted from 254 ps to 288 ps within a pulse. The benches now hold both nodes on 1 uF, so droop in the real hold block is not included in our figures.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
