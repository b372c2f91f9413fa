# Results

Written by scripts/results_table.py from the values of `signoff run signoff/pulser.toml` of 2026-12-22 16:40.
Every bench runs on the extracted osc_core (Magic, capacitance only, with identical fingers merged into multiplied devices) and the other blocks on their schematics. The drawn osc_core is also signed off on its own (signoff/osc_core.toml). Rows without a value have no bench yet.

| Row | Figure | Limit | Worst | Where | Typical |
|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % |  |  |  |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % |  |  |  |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.9801 | ss_cold | 0.6372 (tt) |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.7623 | tt sample 3 |  |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.2174 | ss_cold | 0.4063 (tt) |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.3209 | tt sample 5 |  |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3022 | ff_hot | 2772 (tt) |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2974 | tt sample 2 |  |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3813 | tt | 3813 (tt) |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3692 | tt sample 8 |  |
| model_agreement | Model against extracted frequency, worst code | at most 1 % |  |  |  |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.728 | ss_cold code=63 | 0.623 (code=0), 0.5219 (code=63) |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.4917 | ss_cold code=63 | 0.3817 (code=0), 0.369 (code=63) |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.9409 | ss_hot code=63 | 1.835 (code=0), 1.507 (code=63) |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9909 | ss_hot code=63 | -0.9991 (code=0), -0.9981 (code=63) |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9971 | tt code=63 sample 8 |  |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 55.99 | tt code=63 | 48.55 (code=0), 55.99 (code=63) |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 4.368 | ff_hot |  |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 1.633 | tt | 1.633 (tt) |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 1.999 | ss_cold | 1.633 (tt) |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 |  |  |  |
| logic_cases | Searches checked by the logic bench | at least 64 |  |  |  |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 |  |  |  |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns |  |  |  |
| flow_route | Routing violations after detailed routing | at most 0 |  |  |  |
| bandwidth | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz (stretch) |  |  |  |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (transistors) | at most 1.5 | 1.567 | tt code=0 | 1.567 (code=0), 0.8886 (code=63) |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 2.483 | ss_hot | 2.447 (tt) |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.05168 | ss_cold | 0.001099 (tt) |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.319 | ss_hot | 1.622 (tt) |
