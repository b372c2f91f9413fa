# The testbench's reference mirror sets most of the frequency spread

Every pulser bench feeds IREF from bench_iref in benches/bench_lib.spice, a PMOS mirror of two W=4 L=1 devices. In the kit's mismatch mode the pair's threshold difference is 4.1 mV at one sigma, which changes IREF, and with it every DAC current, by about 2%. The sensitivity run gives it 1.76% of the frequency at code 0 and 1.81% at code 63, second only to the single replica finger of the earlier design (bias_dac.md). With four replica fingers the pulser's own share falls to about 1.5%, but the mismatch run still reads 2.86%, and the sign-off's mismatch rows judge the pulser together with its testbench.

In a copy of the repository with both mirror devices at W=16 L=4, the same 32-sample run gave 1.56% at code 63 (62 MHz) and 1.81% at code 0, against 2.86% and 3.03% with the mirror as it is. The fix is that larger mirror in bench_lib.spice, or a reference with a stated accuracy of its own, which changes every bench that uses IREF and is not made here.

These figures come from `python3 sweeps/mismatch_sensitivity.py` and `make mismatch` (extracted core, tt).
