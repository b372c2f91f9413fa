# Eight replica fingers made the DAC too slow to start

After four replica fingers left the code-63 sigma at 2.86% (32 samples, with 11 gate-diode sinks on one mirror copy and no VBR kick), we tried eight replica fingers with every DAC current eight times larger and sixteen copies into four tail diodes. The sigma fell only to 2.76%, because the testbench's IREF mirror and the reference diode do not scale (failure_bench_iref_mismatch.md), and the DAC then drew 3.2 mA at code 63. Worse, the offset hung 152 reference devices on VBR, which IREF needs 476 ns to charge, and VBP was still 18.6 mV off 384 ns after BIAS_EN, where the later samples of a search close. Such an error would move the frequency by several percent.

We kept four fingers, added a start-up kick on VBR and put the gate diode on two mirror copies (bias_dac.md). Reaching 1% would take about 16 replica fingers and 16 copies with a larger reference diode and a VBR that settles as fast as now, about 1.5 to 2.3 mA of DAC current and 8 nJ for each resample, and a testbench reference that does not add its own 1.8%.

These figures come from the crossing bench (`signoff sim signoff/pulser.toml crossing --corner tt --at vdd=1.8 --samples 32`, extracted core) and `python3 sweeps/dac_wake.py tt 63` on the netlist that the generator wrote with SCALE 8 and COPY_GROUPS 4.
