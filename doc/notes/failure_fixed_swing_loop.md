# Fixed-swing replica loop could not drive the XOR

The first candidate for a bias that follows process was replica-feedback biasing: the DAC sets the tails, and an amplifier sets VBP so that a replica half-stage at the full tail current drops a fixed swing. It tracked best of all candidates (the channel's tail current within 1.15 over the corners, with an ideal amplifier), but a stage with a triode PMOS load and a fixed drop has a gain of only about the drop over the input pair's overdrive. At the drop that 1.7 V allows (about a third of VDD) the ring stopped oscillating above about 1 mA, and where it ran, the ring nodes moved only about 0.26 V and the XOR gave 0.27 to 0.7 Vpp.

We took the other way: the DAC current sets the tails and the loads together, with the load's saturation current below the tail current, so the ring keeps its large swing. The candidate tables are in tuning_sweep.md.

These figures come from `python3 sweeps/bias_candidates.py CORNER swing 0.33` and the exploration runs before it, on the schematic with ideal bias sources.
