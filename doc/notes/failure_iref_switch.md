# IREF enable switch starved the reference

The first cut used a standard nfet (W=2 L=0.5, then L=0.15) with its gate on BIAS_EN as the series switch between IREF and VBN. VBN sits at 0.93 V (0.96 V at ss_cold), so the switch behaved as a source follower with almost no overdrive and dropped 0.6 to 0.7 V. That pushed the feeding pfet mirror into triode, and IREF fell to 12.6 uA at tt and 14 uA at ss_cold, which scaled the whole DAC down by up to 40 %. The fix is an nfet_01v8_lvt of W=20 L=0.25 (nf=4), which passes 20 uA with 6 mV of drop at tt and 80 mV at ss_cold and leaks 0.4 nA when off at ff_hot. We kept L at 0.25 because L=0.15 lvt devices leak about ten times more.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
