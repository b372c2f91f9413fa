# Tuning sweep

The ring's frequency is set by how hard its loads pull up against its tails. In the first cut the tails were fixed at 1.2 mA and only the loads followed the DAC, so each load was weaker than its tail, the on side of a stage fell into the input pair's triode region, and the frequency depended on the short-channel PMOS output and the NMOS triode, which ss and ff move apart. The channel needed 47 uA of DAC current at ff_cold and 81 uA at ss_cold, and no 6-bit DAC could keep every step under 1.5% over that spread.

Before drawing a new bias we swept frequency and output swing against tail current at the five corners for each candidate, with ideal bias sources and the present ring, XOR and buffers. `make sweeps` runs every sweep in this note (about 15 CPU-minutes) and writes the tables to build/sweeps/tables.md.

| Candidate | What sets the load | Result |
| --- | --- | --- |
| ratio R | a diode-connected load carrying R times the tail current, so the load saturates at R times the tail at every corner | tracks well, keeps a large swing below R = 1 |
| swing S | an ideal amplifier and a replica half-stage that hold the load's drop at S times VDD (replica-feedback biasing) | tracks best, but the ring stops above about 1 mA at S = 0.33, and where it runs the XOR gives well under 0.8 Vpp (failure_fixed_swing_loop.md) |

We took the ratio candidate. A lower ratio gives more swing and spreads the corners further apart, and a higher one the reverse, so the ratio was set near 0.7 with the drawn bias chain in place: the ring load is 11 fingers of W=3 L=0.15 and the DAC current flows through one such finger, while four more fingers copy it into a 15-unit diode for the 60-unit tails (doc/notes/bias_dac.md). The copies' channel-length modulation tilts the ratio with the supply, which pulls the corners together further (failure_long_copy.md).

## Candidates

{candidates}

## The drawn bias

`python3 sweeps/code_sweep.py CORNER` runs the pulser's own bias chain and core at a few codes, with the bias live from the DAC, 12 fF of estimated wiring on each ring node and 100 fF per output side. The pulse frequency is taken from ring1 while ON is high, and the count frequency while RUN alone holds the tails on, as in a search. Each cell gives the pulse frequency in MHz, the count against the pulse frequency in percent and the output swing in Vpp.

{codes}

The channel falls between codes 21 and 41 at every corner, so the channel's DAC current lies within a ratio of about 1.12 over the corners, and d ln f / d ln I runs from about 0.67 (ff_cold) to 0.95 (ss_hot) over the whole range. The tuning bench gives the same picture on held bias for all 64 codes (doc/results.md).

All figures in this note come from schematic simulations: the candidates with ideal bias sources, the code sweep with the drawn bias chain.
