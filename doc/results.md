# Results

Written by scripts/results_table.py from the values of the CI run on a clean clone of commit 3f1a760 (`bash .ci/run`, started at 23:48 on 2026-12-23, 32.0 minutes on 8 cores). A negative margin is a missed row; signoff/pending gives its reason. The other blocks run on their schematics wherever the core is extracted.

| Row | Figure | Limit | Worst | Where | Margin | Typical (tt) | Source |
|---|---|---|---|---|---|---|---|
| search_error | Frequency error after a 2 us search (model) | at most 1 % | 0.2369 | ss_cold | 76.3% | 0.1045 | model fitted to the extracted core |
| search_error_mc | Frequency error after a 2 us search, mismatch (model) | at most 1 % | 0.278 | tt sample 6 | 72.2% |  | model fitted to the extracted core |
| step_max | Largest frequency rise per code step (extracted) | at most 1.5 % | 0.9099 | tt | 39.3% | 0.9099 | extracted core |
| step_max_mc | Largest frequency rise per code step, mismatch (extracted) | at most 1.5 % | 0.9518 | tt sample 8 | 36.5% |  | extracted core |
| step_min | Smallest frequency rise per code step (extracted) | at least 0 % | 0.3317 | ff_cold | 0.332 % | 0.3985 | extracted core |
| step_min_mc | Smallest frequency rise per code step, mismatch (extracted) | at least 0 % | 0.3959 | tt sample 1 | 0.396 % |  | extracted core |
| span_low | Frequency at code 0 (extracted) | at most 3320 MHz | 3028 | ff_hot | 8.8% | 2785 | extracted core |
| span_low_mc | Frequency at code 0, mismatch (extracted) | at most 3320 MHz | 2863 | tt sample 3 | 13.8% |  | extracted core |
| span_high | Frequency at code 63 (extracted) | at least 3670 MHz | 3961 | tt | 7.9% | 3961 | extracted core |
| span_high_mc | Frequency at code 63, mismatch (extracted) | at least 3670 MHz | 3886 | tt sample 4 | 5.9% |  | extracted core |
| model_agreement | Model against extracted frequency, worst code | at most 1 % | 0.223 | tt | 77.7% | 0.223 | extracted core |
| start | ON edge to 80% of final amplitude (extracted) | at most 0.5 ns | 0.461 | ss_cold code=0 | 7.8% | 0.3974 (code=0), 0.339 (code=63) | extracted core |
| stop | Release to below 10% of amplitude, static level included (extracted) | at most 0.5 ns | 0.3451 | ss_hot code=63 | 31.0% | 0.2872 (code=0), 0.2696 (code=63) | extracted core |
| swing | Differential swing into 100 fF per side (extracted) | at least 0.8 V | 0.8241 | ss_hot code=63 | 3.0% | 1.831 (code=0), 1.449 (code=63) | extracted core |
| correlation | Correlation of the DATA 0 and DATA 1 pulses (extracted) | at most -0.9 | -0.9563 | ss_hot code=63 | 6.3% | -0.9984 (code=0), -0.9911 (code=63) | extracted core |
| correlation_mc | Correlation of the DATA 0 and DATA 1 pulses, mismatch (extracted) | at most -0.9 | -0.9879 | tt code=63 sample 7 | 9.8% |  | extracted core |
| energy | Energy of a 3 ns pulse with wake-up (transistors) | at most 100 pJ | 56.97 | tt code=63 | 43.0% | 48.61 (code=0), 56.97 (code=63) | extracted core |
| standby | Standby power with logic and held bias (transistors) | at most 5 uW | 3.137 | ff_hot | 37.3% |  | transistors, logic as routed cells |
| system_tt | Frequency error after a 32 ns search, typical (transistors) | at most 5 % | 2.548 | tt | 49.0% | 2.548 | whole circuit, extracted core |
| system | Frequency error after a 32 ns search (transistors) | at most 5 % | 2.548 | tt | 49.0% | 2.548 | whole circuit, extracted core |
| logic_bench | Self-checking logic bench around the model, failures | at most 0 | 0 | tt | 0 | 0 | RTL around the model |
| logic_cases | Searches checked by the logic bench | at least 64 | 72 | tt | 12.5% | 72 | RTL around the model |
| logic_reset | Unknown outputs after reset (Icarus) | at most 0 | 0 | tt | 0 | 0 | RTL and routed cells in Icarus |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns | 0.671 | tt | 0.671 ns | 0.671 | routed logic |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns | 0.151 | tt | 0.151 ns | 0.151 | routed logic |
| flow_route | Routing violations after detailed routing | at most 0 | 0 | tt | 0 | 0 | routed logic |
| bandwidth (stretch) | -10 dB bandwidth of a 3 ns pulse (model) | at least 425, at most 575 MHz | 506.7 | tt | 11.9% | 506.7 | model fitted to the extracted core |
| divider_count | Count of a 32 ns window against the ring's own period, in counts (transistors) | at most 1.5 | 1.497 | tt code=63 | 0.2% | 1.347 (code=0), 1.497 (code=63) | extracted core and divider |
| system_quiet | Differential output while ON is low during the search (transistors) | at most 40 mV | 2.756 | ff_hot | 93.1% | 2.648 | whole circuit, extracted core |
| leaked_hold_shift | Frequency change of a pulse after a resample from fully leaked hold, against the pulse before (transistors) | at most 0.5 % | 0.02155 | tt | 95.7% | 0.02155 | whole circuit, extracted core |
| leaked_hold_swing | Differential swing of a pulse after a resample from fully leaked hold (transistors) | at least 0.8 V | 1.325 | ss_hot | 65.6% | 1.636 | whole circuit, extracted core |
| resample_phase | RESAMPLE phases, 0.25 ns apart, with a clock pulse under the Liberty minimum or a resample not served (routed logic, SDF) | at most 0 | 0 | tt | 0 | 0 | routed logic with slow and fast SDF |
| chirp | Frequency of the last nanosecond of a pulse against its second, larger change of the two pulses either way (extracted core) | at most 0.2 % | 0.136 | ss_hot code=63 | 32.0% | 0.1261 (code=0), 0.03943 (code=32), 0.07848 (code=63) | extracted core |
| pushing | Frequency change per volt of a 50 mV VDD step after the sample, worse direction, code 32 on held bias (extracted core) | at most 30 %/V | 28.81 | ff_cold | 4.0% | 25.06 | extracted core |
| standby_reset | Standby power with RESET_N held low, logic and held bias (transistors) | at most 5 uW | 3.196 | ff_hot | 36.1% |  | transistors, logic as routed cells |
| standby_burst | Power from 0.1 to 1 us after BIAS_EN falls at the end of a resample, logic and held bias (transistors) | at most 5 uW | 3.212 | ff_hot | 35.8% |  | transistors, logic as routed cells |
| standby_powerup | Power from 0.1 to 1 us after a 50 ns supply ramp with RESET_N held low, logic included (transistors) | at most 5 uW | 3.83 | ff_hot | 23.4% |  | transistors, logic as routed cells |
| logic_reset_off | BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN seen high while RESET_N is held low, RTL and routed cells (Icarus) | at most 0 | 0 | tt | 0 | 0 | RTL and routed cells in Icarus |
| flow_unflopped | Outputs of the routed logic that are not a flop's output through buffers and inverters | at most 0 | 0 | tt | 0 | 0 | routed logic |
| routed_search | Product searches on the routed logic with SDF at the slow and fast corner that miss the stand-in's code, leave READY low or show an unknown output | at most 0 | 0 | tt | 0 | 0 | routed logic with slow and fast SDF |
| crossing_low_ss | Frequency at code 0, slow devices at 1.9 V (extracted) | at most 3320 MHz | 2678 | ss_hot vdd=1.9 | 19.3% |  | extracted core |
| crossing_high_ss | Frequency at code 63, slow devices at 1.9 V (extracted) | at least 3670 MHz | 3712 | ss_cold vdd=1.9 | 1.1% |  | extracted core |
| crossing_low_ff | Frequency at code 0, fast devices at 1.7 V (extracted) | at most 3320 MHz | 3146 | ff_hot vdd=1.7 | 5.2% |  | extracted core |
| crossing_high_ff | Frequency at code 63, fast devices at 1.7 V (extracted) | at least 3670 MHz | 4187 | ff_cold vdd=1.7 | 14.1% |  | extracted core |
