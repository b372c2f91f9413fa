# A single replica finger moved the tuning curve by 3.4%

With one W=3 L=0.15 finger as the DAC's replica of a ring load and four such fingers as tail copies, the crossing bench at tt over 32 mismatch samples put code 63 at 3827 MHz with a sigma of 129 MHz (3.37%) and code 0 at 2788 MHz with 101 MHz (3.61%), the two correlated at 0.97. The lowest code 63 was 3571 MHz, below the 3670 MHz of span_high_mc, so eight samples passed that row only by chance. The threshold spread of one finger is 8.7 mV, and at the load's overdrive that is about 3% of the DAC current, which moves the loads and the tails together exactly as a DAC error would (the table in bias_dac.md).

The replica is now four fingers and every DAC current four times larger, with eight copies into two tail diodes. That brings the code-63 sigma to 2.86% as run, and to 1.56% with a testbench reference mirror sixteen times larger (failure_bench_iref_mismatch.md). The 1% target is not met (failure_replica_scale.md).

These figures come from `make mismatch` and `python3 sweeps/mismatch_sensitivity.py` on the design of commit 2f59e8d (extracted core).
