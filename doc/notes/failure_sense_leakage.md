# Leakage of the lvt sense stages

With DIV_EN low, the sense inputs are parked at VSS, so the second inverter of the chain has its input high and its lvt PMOS off. That lvt PMOS (4 um) leaked 640 nA at ff_hot, about four times the whole analog leakage budget. A regular PMOS header (20 um, L = 0.25 um, gate on the inverted DIV_EN) now supplies all lvt sense inverters, and an NMOS holds conv_p low while the header is off. The block leakage at ff_hot dropped to 0.8 nA.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
