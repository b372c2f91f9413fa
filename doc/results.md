# Results

Written by scripts/results_table.py from the values of `signoff run signoff/pulser.toml` of 2026-12-21 20:11.
Every figure is from the schematic; no block is laid out yet. Rows without a value have no bench yet.

| Row | Figure | Limit | Worst | Where | Typical |
|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % |  |  |  |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % |  |  |  |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 2.04 | ss_hot | 1.36 (tt) |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 2.198 | tt sample 2 |  |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.299 | ff_cold | 0.9644 (tt) |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.6877 | tt sample 7 |  |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3059 | ff_cold | 2154 (tt) |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2256 | tt sample 6 |  |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3953 | ss_cold | 4390 (tt) |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3758 | tt sample 7 |  |
| model_agreement | Model against extracted frequency, worst code | at most 1 % |  |  |  |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.8533 | ss_cold code=0 | 0.6593 (code=0), 0.5398 (code=63) |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.2678 | ss_cold code=0 | 0.2322 (code=0), 0.1953 (code=63) |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.6157 | ff_hot code=63 | 0.8772 (code=0), 0.8096 (code=63) |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9693 | ff_hot code=63 | -0.9985 (code=0), -0.993 (code=63) |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9847 | tt code=63 sample 6 |  |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 40.62 | tt code=63 | 33.61 (code=0), 40.62 (code=63) |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 1.985 | ff_hot |  |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 0.8544 | tt | 0.8544 (tt) |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 1.739 | ff_hot | 0.8544 (tt) |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 |  |  |  |
| logic_cases | Searches checked by the logic bench | at least 64 |  |  |  |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 |  |  |  |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_route | Routing violations after detailed routing | at most 0 |  |  |  |
| bandwidth | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz (stretch) |  |  |  |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (schematic) | at most 1.5 | 1.594 | ff_hot code=0 | 1.125 (code=0), 0.846 (code=63) |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 37.46 | tt | 37.46 (tt) |
