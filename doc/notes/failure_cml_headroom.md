# CML latch out of headroom

The first cut used regular NMOS for the clock and data pairs, 300 uA tails and source followers at high current density. At tt the tail node sat at 0.06 V, so the tail was in deep triode. The latches carried a third of the planned current and never left their balanced point. We fixed it by moving the data, latch and clock pairs to lvt, widening the clock pairs (16 um) and lowering the tail to about 200 uA. The tail node now sits at about 0.3 V at tt and 0.15 V at ss_cold. At ss_cold the tail still starves somewhat, which limits the swing to about 0.17 V but not the division.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
