# CML-to-CMOS converter

The first converter was an NMOS pair with a PMOS mirror load. Its output could not fall below the pair's source node (about 0.9 V), which is above the trip point of a sky130 inverter, so the output stage never switched at ss_cold. A source-follower shift in front of the pair fixed the level, but the lvt mirror (L = 0.35 um) was then too slow above 5 GHz.

We replaced it with an AC-coupled inverter self-biased at its trip point. With regular devices that stage had almost no gain at ss_cold, because the PMOS sits near threshold at the trip point with a 1.7 V supply. The DC-coupled inverters behind it also drifted off their trip points until the output stopped toggling. The sense inverters now use lvt NMOS and PMOS, and a second AC-coupled self-biased stage removes the accumulated offset. A cross-coupled keeper on the output was tried and removed, because it latched up on the small signal.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
