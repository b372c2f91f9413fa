# Four replica fingers slowed the DAC's start-up

Scaling every DAC current by four scaled the gate area on VBR and dac_gate with it, while IREF stayed at 20 uA. At code 63 and tt, VBR then took 262 ns to come within 1 mV of its final value (91 ns before), and VBP was still 0.93 mV off 384 ns after BIAS_EN, where the later 16-cycle samples of a search close (0.024 mV before). That is about 0.3% of frequency, most of the 0.5% that leaked_hold_shift allows between a pulse after the search and one after a 48-cycle resample.

A start-up kick on VBR, copied from the one on VBX, brought VBR within 9 mV at 128 ns but left VBP 0.47 mV off at ss_cold, because dac_gate still settled slowly. Its time constant is set by the gate diode's share of the sinks on the node, which had fallen when the LSB was raised with 11 diode sinks in place of 14. The gate diode now takes two mirror copies with twice the sinks for a given LSB (25 at present), and VBP is within 0.1 mV at 384 ns at every sign-off corner, as close as with the single replica finger (bias_dac.md).

These figures come from `python3 sweeps/dac_wake.py CORNER 63` on the DAC netlist with the hold capacitors.
