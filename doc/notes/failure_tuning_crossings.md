# Tuning bench short of zero crossings at ss_cold

The tuning bench first ran each code for 3 ns and took the frequency from 1 ns after ON to release. At ss_cold code 0 the ring runs near 1.7 GHz, and 2 ns held only 6 zero crossings, so the measurement refused the run and four rows had no value at that corner. Each code now runs for 5 ns, which gives at least 12 crossings at the slowest code of any corner.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
