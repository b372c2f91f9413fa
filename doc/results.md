# Results

Written by scripts/results_table.py from the values of `signoff run signoff/pulser.toml` of 2026-12-22 03:44.
Every figure is from the schematic. The drawn osc_core is signed off on its own (signoff/osc_core.toml), and the rows here still run on its schematic, with wire estimates, as signoff/pending says. Rows without a value have no bench yet.

| Row | Figure | Limit | Worst | Where | Typical |
|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % |  |  |  |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % |  |  |  |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.6475 | ss_cold | 0.5764 (tt) |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.8017 | tt sample 1 |  |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.3547 | ff_cold | 0.4119 (tt) |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.1935 | tt sample 1 |  |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3092 | ss_hot | 2863 (tt) |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 3022 | tt sample 4 |  |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3835 | ff_cold | 3875 (tt) |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3792 | tt sample 5 |  |
| model_agreement | Model against extracted frequency, worst code | at most 1 % |  |  |  |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.4975 | ss_cold code=0 | 0.4107 (code=0), 0.3741 (code=63) |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.3568 | ss_hot code=0 | 0.2904 (code=0), 0.2847 (code=63) |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.8901 | ss_hot code=63 | 1.523 (code=0), 1.315 (code=63) |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9524 | tt code=0 | -0.9524 (code=0), -0.964 (code=63) |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9501 | tt code=0 sample 6 |  |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 46.52 | tt code=63 | 40.52 (code=0), 46.52 (code=63) |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 3.668 | ff_hot |  |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 2.283 | tt | 2.283 (tt) |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 2.283 | tt | 2.283 (tt) |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 |  |  |  |
| logic_cases | Searches checked by the logic bench | at least 64 |  |  |  |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 |  |  |  |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_route | Routing violations after detailed routing | at most 0 |  |  |  |
| bandwidth | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz (stretch) |  |  |  |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (schematic) | at most 1.5 | 1.52 | ff_hot code=0 | 1.395 (code=0), 1.035 (code=63) |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 7.696e-05 | ff_hot | 1.909e-05 (tt) |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.03366 | ss_hot | 0.000387 (tt) |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.196 | ff_hot | 1.405 (tt) |
