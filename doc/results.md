# Results

Written by scripts/results_table.py from the values of `signoff run signoff/pulser.toml` of 2026-12-22 06:55.
Every bench runs on the extracted osc_core (capacitance only) with the other blocks on their schematics. The drawn osc_core is also signed off on its own (signoff/osc_core.toml). Rows without a value have no bench yet.

| Row | Figure | Limit | Worst | Where | Typical |
|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % |  |  |  |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % |  |  |  |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.7796 | ss_hot | 0.637 (tt) |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.8255 | tt sample 6 |  |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.3247 | ff_cold | 0.4071 (tt) |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.2615 | tt sample 6 |  |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3024 | ff_hot | 2772 (tt) |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2974 | tt sample 2 |  |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3813 | tt | 3813 (tt) |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3698 | tt sample 8 |  |
| model_agreement | Model against extracted frequency, worst code | at most 1 % |  |  |  |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.7287 | ss_cold code=63 | 0.6248 (code=0), 0.5219 (code=63) |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.4917 | ss_cold code=63 | 0.383 (code=0), 0.369 (code=63) |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.939 | ss_hot code=63 | 1.82 (code=0), 1.507 (code=63) |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9922 | ss_hot code=63 | -0.999 (code=0), -0.998 (code=63) |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.997 | tt code=63 sample 7 |  |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 55.99 | tt code=63 | 48.55 (code=0), 55.99 (code=63) |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 4.358 | ff_hot |  |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 1.599 | tt | 1.599 (tt) |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 2.647 | ff_cold | 1.599 (tt) |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 |  |  |  |
| logic_cases | Searches checked by the logic bench | at least 64 |  |  |  |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 |  |  |  |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_route | Routing violations after detailed routing | at most 0 |  |  |  |
| bandwidth | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz (stretch) |  |  |  |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (transistors) | at most 1.5 | 1.593 | tt code=0 | 1.593 (code=0), 0.9254 (code=63) |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 2.465 | ss_hot | 2.434 (tt) |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.03898 | tt | 0.03898 (tt) |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.311 | ss_hot | 1.621 (tt) |
