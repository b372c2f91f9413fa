# Logic bench

The logic bench (pulsemeas/logic.py) checks the search logic as the product runs it, with the RTL in Icarus through d_cosim and pulser_model in place of the analog blocks. The model is fitted at tt by the bench itself, and its frequency at every code is measured on the tuning bench's model deck. A d_source file drives REFCLK, RESET_N, RESAMPLE, WINDOW and TARGET, and ngspice dumps READY, RANGE_ERR, SAMPLE and CODE as a value-change file, which the bench reads case by case.

Each case has a slot of its own, long enough for the slowest search at its window (six steps, a pass at code 0 and the last sample). A case passes when READY rises exactly once per search or served request, the kept code and RANGE_ERR are among those expected, and READY is still high at the end of the slot. A RESAMPLE that arrives while READY is high must pull it low within 2 ns, every request must be followed by a 48-cycle sample before READY rises, and the code must not change. No SAMPLE may rise while REFCLK is stopped.

| Cases | Count |
|---|---|
| WINDOW 125 and TARGET 3494, the product's search | 1 |
| WINDOW 125 and 255 across the codes, nearer code below and above | 7 |
| WINDOW 0, 1 and 2 | 9 |
| targets below code 0 and above code 63 (RANGE_ERR) | 4 |
| counts whose residue after the last Q6 wrap is below 64, above 64 and across a wrap | 9 |
| RESET_N pulsed mid-search, RESAMPLE during a search, during a resample, with REFCLK stopped low and high, after READY | 6 |
| WINDOW 8 to 48 at random codes (fixed seed) | 36 |

The expected code is the nearer of the two codes whose ideal counts (f x WINDOW x 8 ns) bracket TARGET. A code whose count is within 3 counts of the best distance is accepted too, because each count is an integer read once and the model's count starts half a count above zero. The first cut allowed 2 counts and failed 4 correct searches of 72, on a stand-in for the model whose counts read 1.5 to 2 below the ideal ones; 3 counts passed all of them. Targets sit at a fifth or four fifths of the way between two codes, so at WINDOW 72 and above the tolerance still admits only the nearer code. At WINDOW 0 to 2 one count spans several codes, and these cases check the window length and RANGE_ERR more than the choice.

The bench also runs the reset test (tests/rtl/reset_tb.sv) in Icarus, on the RTL and on the routed cells with unit delays, and sums the two. It counts outputs that are ever unknown from the moment RESET_N is asserted (logic.reset_unknowns), and BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN seen high while RESET_N is held low (logic.reset_outputs_on). The enables are checked every nanosecond, half-way between the stimulus steps, from 10 ns after RESET_N falls, which covers the unit delays of the cells. RESET_N is held with REFCLK stopped and running, at power-up and in the middle of the first sample. On the RTL of 2f59e8d, whose reset state left the DAC on, the test counts 1 (BIAS_EN).

Mutants of the RTL were run through the bench and were each caught: the farther code kept (21 failing cases with the fitted model), READY not masked by a pending request, WINDOW 0 read as 0, and every sample short. tests/faults/keep_farther_code.patch plants the first. On the RTL of commit 099d5e9 it still applies, and the bench counts 21 failures with it.

In the CI run of 981f855 the bench passed all 72 cases in 72 CPU-seconds, with no unknown output after reset in the RTL or the routed cells. On commit 099d5e9 (`signoff sim signoff/pulser.toml logic --corner tt --samples 0`, routed cells from its own `make flow`) it passed all 72 cases in 81 CPU-seconds (68.7 s user, 11.9 s system), with no unknown output and no analog enable high in reset.
