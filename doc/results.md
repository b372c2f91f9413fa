# Results

Written by scripts/results_table.py from the values of the CI run on a clean clone of commit e10dcd8 on 2026-12-23. A negative margin is a missed row; signoff/pending gives its reason. The other blocks run on their schematics wherever the core is extracted.

| Row | Figure | Limit | Worst | Where | Margin | Typical (tt) | Source |
|---|---|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % | 0.3063 | ss_cold | 69.4% | 0.1024 | model fitted to the extracted core |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % | 0.2527 | tt sample 4 | 74.7% |  | model fitted to the extracted core |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.8269 | ss_hot | 44.9% | 0.7397 | extracted core |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.8847 | tt sample 1 | 41.0% |  | extracted core |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.3395 | ff_cold | 0.339 % | 0.4246 | extracted core |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.3081 | tt sample 5 | 0.308 % |  | extracted core |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3026 | ff_hot | 8.8% | 2784 | extracted core |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2873 | tt sample 2 | 13.5% |  | extracted core |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3960 | tt | 7.9% | 3960 | extracted core |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3856 | tt sample 7 | 5.1% |  | extracted core |
| model_agreement | Model against extracted frequency, worst code | at most 1 % | 0.2109 | ss_hot | 78.9% | 0.1411 | extracted core |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.7848 | ss_hot code=63 | -57.0% | 0.6279 (code=0), 0.5273 (code=63) | extracted core |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.4791 | ss_cold code=63 | 4.2% | 0.3937 (code=0), 0.2532 (code=63) | extracted core |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.8294 | ss_hot code=63 | 3.7% | 1.825 (code=0), 1.461 (code=63) | extracted core |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9891 | ss_hot code=63 | 9.9% | -0.9991 (code=0), -0.998 (code=63) | extracted core |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9967 | tt code=63 sample 8 | 10.7% |  | extracted core |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 57.09 | tt code=63 | 42.9% | 48.81 (code=0), 57.09 (code=63) | extracted core |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 4.419 | ff_hot | 11.6% |  | transistors, logic as routed cells |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 1.507 | tt | 69.9% | 1.507 | whole circuit, extracted core |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 2.08 | ss_cold | 58.4% | 1.507 | whole circuit, extracted core |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 | 0 | tt | 0 | 0 | RTL around the model |
| logic_cases | Searches checked by the logic bench | at least 64 | 72 | tt | 12.5% | 72 | RTL around the model |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 | 0 | tt | 0 | 0 | RTL and routed cells in Icarus |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns | 0.671 | tt | 0.671 ns | 0.671 | routed logic |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns | 0.151 | tt | 0.151 ns | 0.151 | routed logic |
| flow_route | Routing violations after detailed routing | at most 0 | 0 | tt | 0 | 0 | routed logic |
| bandwidth (stretch) | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz | 521.9 | ss_hot | 9.2% | 514.1 | model fitted to the extracted core |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (transistors) | at most 1.5 | 1.569 | tt code=63 | -4.6% | 1.422 (code=0), 1.569 (code=63) | extracted core and divider |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 2.448 | ss_hot | 93.9% | 2.436 | whole circuit, extracted core |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.06525 | tt | 86.9% | 0.06525 | whole circuit, extracted core |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.319 | ss_hot | 64.8% | 1.629 | whole circuit, extracted core |
| resample_phase | RESAMPLE phases, 0.25 ns apart, with a clock pulse under the Liberty minimum or a resample not served (routed logic, SDF) | at most 0 | 0 | tt | 0 | 0 | routed logic with slow and fast SDF |
| pushing | Frequency change per volt of a 50 mV VDD step after the sample, worse direction, code 32 on held bias (extracted core) | at most 30 %/V | 27.23 | ff_cold | 9.2% | 25.27 | extracted core |
| standby_reset | Standby power with RESET_N held low, logic and held bias (transistors) | at most 5 uW | 4.479 | ff_hot | 10.4% |  | transistors, logic as routed cells |
| logic_reset_off | BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN seen high while RESET_N is held low, RTL and routed cells (Icarus) | at most 0 | 0 | tt | 0 | 0 | RTL and routed cells in Icarus |
| flow_unflopped | Outputs of the routed logic that are not a flop's output through buffers and inverters | at most 0 | 0 | tt | 0 | 0 | routed logic |
| routed_search | Product searches on the routed logic with SDF at the slow and fast corner that miss the stand-in's code, leave READY low or show an unknown output | at most 0 | 0 | tt | 0 | 0 | routed logic with slow and fast SDF |
| crossing_low_ss | Frequency at code 0, slow devices at 1.9 V (extracted) | at most 3320 MHz | 2678 | ss_hot vdd=1.9 | 19.3% |  | extracted core |
| crossing_high_ss | Frequency at code 63, slow devices at 1.9 V (extracted) | at least 3670 MHz | 3710 | ss_cold vdd=1.9 | 1.1% |  | extracted core |
| crossing_low_ff | Frequency at code 0, fast devices at 1.7 V (extracted) | at most 3320 MHz | 3143 | ff_hot vdd=1.7 | 5.3% |  | extracted core |
| crossing_high_ff | Frequency at code 63, fast devices at 1.7 V (extracted) | at least 3670 MHz | 4187 | ff_cold vdd=1.7 | 14.1% |  | extracted core |
