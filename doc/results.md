# Results

Written by scripts/results_table.py from the values of the CI run on a clean clone of commit 981f855 on 2026-12-22 (`bash .ci/run`, started at 22:33). A negative margin is a missed row; signoff/pending gives its reason. The other blocks run on their schematics wherever the core is extracted.

| Row | Figure | Limit | Worst | Where | Margin | Typical (tt) | Source |
|---|---|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % | 0.202 | tt | 79.8% | 0.202 | model fitted to the extracted core |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % | 0.2175 | tt sample 5 | 78.2% |  | model fitted to the extracted core |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.9801 | ss_cold | 34.7% | 0.6372 | extracted core |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.7623 | tt sample 3 | 49.2% |  | extracted core |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.2174 | ss_cold | 0.217 % | 0.4063 | extracted core |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.3209 | tt sample 5 | 0.321 % |  | extracted core |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3022 | ff_hot | 9.0% | 2772 | extracted core |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2974 | tt sample 2 | 10.4% |  | extracted core |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3813 | tt | 3.9% | 3813 | extracted core |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3692 | tt sample 8 | 0.6% |  | extracted core |
| model_agreement | Model against extracted frequency, worst code | at most 1 % | 0.2213 | ss_cold | 77.9% | 0.1714 | extracted core |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.728 | ss_cold code=63 | -45.6% | 0.623 (code=0), 0.5219 (code=63) | extracted core |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.4917 | ss_cold code=63 | 1.7% | 0.3817 (code=0), 0.369 (code=63) | extracted core |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.9409 | ss_hot code=63 | 17.6% | 1.835 (code=0), 1.507 (code=63) | extracted core |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9909 | ss_hot code=63 | 10.1% | -0.9991 (code=0), -0.9981 (code=63) | extracted core |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9971 | tt code=63 sample 8 | 10.8% |  | extracted core |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 55.99 | tt code=63 | 44.0% | 48.55 (code=0), 55.99 (code=63) | extracted core |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 4.396 | ff_hot | 12.1% |  | transistors, logic as routed cells |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 1.633 | tt | 67.3% | 1.633 | whole circuit, extracted core |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 1.999 | ss_cold | 60.0% | 1.633 | whole circuit, extracted core |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 | 0 | tt | 0 | 0 | RTL around the model |
| logic_cases | Searches checked by the logic bench | at least 64 | 72 | tt | 12.5% | 72 | RTL around the model |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 | 0 | tt | 0 | 0 | RTL and routed cells in Icarus |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns | 0.9657 | tt | 0.966 ns | 0.9657 | routed logic |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns | 0.1368 | tt | 0.137 ns | 0.1368 | routed logic |
| flow_route | Routing violations after detailed routing | at most 0 | 0 | tt | 0 | 0 | routed logic |
| bandwidth (stretch) | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz | 522.6 | ss_hot | 9.1% | 514.3 | model fitted to the extracted core |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (transistors) | at most 1.5 | 1.567 | tt code=0 | -4.5% | 1.567 (code=0), 0.8886 (code=63) | extracted core and divider |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 2.483 | ss_hot | 93.8% | 2.447 | whole circuit, extracted core |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.05168 | ss_cold | 89.7% | 0.001099 | whole circuit, extracted core |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.319 | ss_hot | 64.9% | 1.622 | whole circuit, extracted core |
| resample_phase | RESAMPLE phases, 0.25 ns apart, with a clock pulse under the Liberty minimum or a resample not served (routed logic, SDF) | at most 0 | 5 | tt | -5 | 5 | routed logic with slow and fast SDF |
