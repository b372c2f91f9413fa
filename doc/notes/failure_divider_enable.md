# Divider enabled too late

The first search logic raised DIV_EN together with RUN and CNT_EN. cml_div2 makes its own bias and self-biases its CML-to-CMOS converter, which takes about 6 ns to settle at ss_cold, so the first edges of a 32 ns window could be lost. DIV_EN now rises two REFCLK cycles before the window opens and still falls on the same edge as RUN and CNT_EN, so the count stays frozen after the window.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
