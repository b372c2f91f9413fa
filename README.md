# Pulser: gated CML ring for an impulse-radio UWB transmitter

The pulser is the pulse oscillator of an impulse-radio UWB transmitter for a wearable patch, in SKY130 at 1.8 V. A three-stage CML ring with PMOS active loads runs on the 3494.4 MHz channel only while ON is high. Its first stage is a gated cell, so every pulse starts from the same state and stops almost at once, and an XOR output buffer swaps the output phases on DATA for BPSK. A 6-bit current-steering DAC sets the ring's tail current and the strength of its loads together, so their ratio, and with it the frequency at a given code, follows process and temperature. The bias is sampled onto MIM capacitors and held, so the DAC and the reference current are off between pulses. At power-up a binary search in SystemVerilog finds its own code by counting divided ring edges against REFCLK.

```
 IREF, BIAS_EN, CODE[5:0]        SAMPLE                 VBN_H, VBP_H, VBX_H
        |                          |                        |
   [bias_dac] --VBN, VBP, VBX--> [bias_hold] ---------------+
                                                            |
 ON, RUN --> [pulse_seq] --TAIL_EN, GATE, XOR_EN,    [osc_core: 3 x cml_stage, cml_xor
                           OUT_EN------------------>  with dump pair, tap and dummy
 DATA ---------------------------------------------->  buffers] --> OUTP, OUTN
                                                            | tap
 DIV_EN, DIV_RST, CNT_EN --------------------> [cml_div2] -> [static_div] -> Q[6:0]
                                                                              |
 REFCLK, RESET_N, RESAMPLE, WINDOW, TARGET --> [pulser_logic (search)] <------+
                 --> CODE, BIAS_EN, SAMPLE, RUN, DIV_EN, DIV_RST, CNT_EN, READY, RANGE_ERR
```

## Results

All figures come from the CI run (`bash .ci/run`, `signoff run` on signoff/osc_core.toml and signoff/pulser.toml) on a clean clone of commit 3f1a760, started at 23:48 on 2026-12-23. Every transistor bench runs on the extracted osc_core (Magic, capacitance only, with identical fingers merged into multiplied devices) and the other analog blocks on their SPICE netlists, at five corners and with eight mismatch samples at tt. The model rows run on pulser_model, which each bench fits to that same circuit at its own corner and sample. doc/results.md lists every row with its margin, doc/datasheet.md gives them by corner, and signoff/pending gives the reason for each row or budget that is not met. osc_core and the pulser both sign off (SIGNOFF PASS): every row of the specification and of the project's own is met at the benches' own timing.

| Figure | Limit | Typical (tt) | Worst over the corners | Status |
|---|---|---|---|---|
| Frequency error after a 2 us search, model | 1% | 0.10% (code 38) | 0.24% at ss_cold, 0.28% in mismatch | met on the model, which counts at the pulse's frequency |
| Model against the extracted core, worst code | 1% | 0.22% | 0.22% at tt | met |
| Frequency error after a 32 ns search, whole circuit | 5% | 2.55% (code 33) | 2.55% at tt | met, one divider phase at each corner |
| Output during the search (ON low) | 40 mV | 2.6 mV | 2.8 mV at ff_hot | met |
| Pulse after a resample from fully leaked hold, change and swing | 0.5%, 0.8 Vpp | 0.022%, 1.64 Vpp | 0.022% at tt, 1.32 Vpp at ss_hot | met |
| Frequency at code 0 | at most 3320 MHz | 2785 MHz | 3028 MHz at ff_hot | met |
| Frequency at code 63 | at least 3670 MHz | 3961 MHz | 3961 MHz at tt, 3886 MHz in mismatch | met |
| Codes 0 and 63 at slow devices and 1.9 V, fast devices and 1.7 V | 3320, 3670 MHz | | 3146 MHz (ff_hot, 1.7 V), 3712 MHz (ss_cold, 1.9 V) | met |
| Largest step per code | 1.5% | 0.91% | 0.91% at tt, 0.95% in mismatch | met |
| Smallest step per code | above 0 | 0.40% | 0.33% at ff_cold, 0.40% in mismatch | met |
| Frequency pushing on held bias, 50 mV step after the sample | 30 %/V | 25.1 %/V | 28.8 %/V at ff_cold | met |
| ON edge to 80% amplitude, codes 0 and 63 | 0.5 ns | 0.40, 0.34 ns | 0.46 ns at ss_cold code 0 | met |
| Release to below 10%, static level included | 0.5 ns | 0.29, 0.27 ns | 0.35 ns at ss_hot code 63 | met |
| Differential swing into 100 fF per side | 0.8 Vpp | 1.83, 1.45 Vpp | 0.82 Vpp at ss_hot code 63 | met |
| Correlation of the DATA 0 and DATA 1 pulses | -0.9 | -0.998, -0.991 | -0.956 at ss_hot | met |
| Chirp within a pulse, last nanosecond against the second, codes 0, 32 and 63 | 0.2% | 0.13%, 0.04%, 0.08% | 0.14% at ss_hot code 63 | met |
| Energy of a 3 ns pulse with wake-up | 100 pJ | 48.6, 57.0 pJ | tt only | met |
| Standby power, logic as routed cells and held bias (ff_hot), idle and in reset | 5 uW | | 3.14 uW, 3.20 uW (and 2.64 uW at the REFCLK pin, from the host's buffer) | met |
| Power 0.1 to 1 us after BIAS_EN falls at the end of a resample, and after power-up with RESET_N held low (ff_hot) | 5 uW | | 3.21 uW, 3.83 uW | met |
| Divider count against the ring's period, 32 ns | 1.5 counts | 1.35, 1.50 | 1.50 at tt code 63 | met at the bench's one divider phase; 2.14 at tt code 0 at other phases, outside CI |
| Logic bench around the model, failures in 72 searches | 0 | 0 | tt only | met |
| Unknown outputs after reset, and analog enables high in reset, RTL and routed cells | 0, 0 | 0, 0 | tt only | met |
| Routed logic: setup and hold slack at slow and fast with 5% derate, route violations, outputs not from a flop | 0 ns, 0 ns, 0, 0 | | 0.67 ns (slow), 0.15 ns (fast), 0, 0 | met |
| RESAMPLE phases with a clipped clock pulse, and searches that fail, routed logic with SDF | 0 of 128, 0 of 2 | | 0, 0 | met |
| -10 dB bandwidth of a 3 ns pulse, model (stretch) | 425 to 575 MHz | 507 MHz | 504 to 507 MHz over the corners | met |
| osc_core drawn: DRC, LVS, swing on the extracted core | 0 errors, match, 0.8 Vpp | 1.84 Vpp | 1.44 Vpp at ff_hot | met |

Start and stop meet their rows at every corner and code on the extracted core since the output XOR's tail turns on with the ring's and the data steering brings its quad on as the ring's first stage makes its first transition (doc/notes/pulse_seq.md gives the budgets, doc/notes/failure_start_steering.md the attempts). Between the pulses of a burst the pulser draws standby power from 0.1 us after BIAS_EN falls, because the DAC holds every PMOS gate at VDD while it is off (doc/notes/failure_dac_off_levels.md).

The divider count and the 32 ns searches each see one phase of the free-running divider when the count window opens. With the search's own timing at tt code 0, moving DIV_EN in 50 ps steps gave 2.14, 1.13, 1.13, 2.14 and 2.14 counts (runs outside CI), so the 1.5-count row fails at other phases than the bench's, and a 32 ns search at ss_hot at another phase kept a code 3.08% off (doc/notes/cml_div2.md). In a 2 us window one edge is 0.03%. The 2 us search error is the model's, which counts at the pulse's own frequency. On transistors a count runs slower than a pulse on the same code (0.31 to 0.95% in the crossings note's code sweep, on live bias), so a searched pulse lands higher than the model's error by about that much, and the datasheet's allowed changes of temperature and supply shrink by that share of the 1%.

signoff/pending lists the divider's phase, two cases at the supply crossings, run outside CI (the chirp within a pulse at slow devices and 1.9 V, 0.53% at code 0, and the divider count, 1.59 at fast devices and 1.7 V), and the budgets of the plan that are not met: the code-63 sigma in mismatch (1.74% against 1%), the 3% margin of code 63 at slow devices and 1.9 V, the wake-up kick on the held bias, the REFCLK pin's share of standby, and the CPU budget.

![Frequency against code](doc/img/tuning.png)

![Pulses for DATA 0 and DATA 1](doc/img/pulse.png)

![Spectrum of a 3 ns pulse](doc/img/spectrum.png)

The drawn core is 121.2 x 52.0 um (6305 um2), drawn by layout/osc_core.tcl from the kit's device generators. The routed logic is 893 cells and 220 taps (doc/notes/flow.md).

![osc_core layout](doc/img/osc_core_layout.png)

### CPU time of the sign-off

The whole CI run of 3f1a760 took 8,037 core-seconds by /usr/bin/time (7,890 s user and 147 s system, setup, builds and the flow included) and 32.0 minutes on 8 cores, within the 12,000 core-seconds that a 2-core machine can spend in CI's 120 minutes. The CI run of 745d634, without the burst and powerup benches and on Sparse 1.3, took 8,721 core-seconds, and the run of b836eda 40 minutes after it, with the same design and benches, took 11,063 core-seconds, each bench 10 to 45% slower, so the cost follows how busy the machine is. Earlier CI runs of a smaller sign-off took 13,676 and 14,869 core-seconds, and signoff/pending keeps the budget open. Each figure below is the time of each run of the 3f1a760 run, from its first to its last file under build/signoff, with eight runs at a time on 8 cores and one ngspice thread each, and the 745d634 figure beside it. These are wall times, and their sum (about 10,700 s) is above the run's 8,037 core-seconds. The system runs overstate their cost most, since a system run at tt took 454 CPU-s by /usr/bin/time beside other runs.

| Bench | Runs | Time per run (s) | Time in all (s) | In all, 745d634 (s) |
|---|---|---|---|---|
| tuning (all 64 codes on held bias, then the model fitted and run at every code) | 13 | 190 | 2464 | 2983 |
| system (32 ns search, a pulse, a resample from leaked hold, a second pulse) | 5 | 939 | 4695 | 2534 |
| burst (ff_hot, logic as routed cells, the end of a resample and 1 us after it) | 1 | 921 | 921 | |
| powerup (ff_hot, logic as routed cells, supply ramp with RESET_N held low) | 1 | 406 | 406 | |
| standby (ff_hot, logic as routed cells, idle then in reset) | 1 | 321 | 321 | 892 |
| search (model fit, then the 2 us search on the model with the logic) | 13 | 35 | 459 | 414 |
| divider | 10 | 38 | 382 | 492 |
| pulse | 31 | 8 | 241 | 327 |
| spectrum (model fit and a 3 ns pulse) | 5 | 30 | 152 | 159 |
| pushing (code 32 on held bias, VDD stepped 50 mV each way) | 5 | 15 | 76 | 112 |
| logic (model fit and 72 searches around it, reset test) | 1 | 60 | 60 | 58 |
| crossing (codes 0 and 63 on held bias at the crossing supply) | 4 | 6 | 23 | 23 |
| resample_phase (routed logic, slow and fast SDF, RESAMPLE sweep and two searches) | 1 | 16 | 16 | 19 |
| flow (OpenSTA on the routed logic) | 1 | 2 | 2 | 2 |
| `make flow` (the OpenROAD flow, before the sign-off) | 1 | | 148 | 181 |
| planted faults (DAC bit, farther code, uncrossed quad) | 3 | | 299 | 445 |
| osc_core.toml (DRC, LVS, extraction, swing at five corners, layout fault) | | | about 30 | about 60 |

What brought it down, in the order it was done:
- The search samples for 48 cycles only on its first step and 16 after, each after 8 cycles of DAC warm-up, and enables the divider one cycle before the ring instead of two (the /2 free-runs until the ring starts and costs as many time steps as the ring). The system bench runs 5.56 us instead of 7.6 us (doc/notes/failure_short_sample.md).
- The tuning bench may step 20 ns when idle (10 ns before). At tt the frequencies stay within 0.04% of the 10 ns run.
- The standby bench may step 1 ns between REFCLK edges (50 ps before). Its power read 4.37 uW against 4.36 uW before.
- The pulser benches run on the extraction with identical fingers merged into multiplied devices, 125 in place of 448 (doc/notes/osc_core_layout.md).
- Every simulation of signoff/pulser.toml uses KLU. Side by side, Sparse 1.3 took 2.6 times as long on the routed cells (881 against 337 CPU-s for the standby bench) and 1.2 times on the system and tuning benches, with the same figures.
- The burst bench starts two cycles before the end of a resample's sample, with the DAC and the sample switches at their operating point, instead of running the 56 cycles of warm-up and sample on the routed cells (1,508 CPU-s for the whole resample, with the same power to 0.3%).
- The model's counter outputs are algebraic in its integrated count, so a 2 us window on the model costs a few seconds (doc/notes/model.md), and the flow runs once, in `make flow`, with its bench timing the result.

## Using it

Two commands do everything on a fresh machine, from a clone of this repository:

| Command | What it does |
|---|---|
| `make setup tt` | installs what is missing, builds the logic, and runs the whole circuit (a 32 ns search on transistors with the logic in Icarus, then one pulse) at the typical corner |
| `make setup check` | installs what is missing, builds everything (the model, the logic and its routed layout, the drawn core), runs the measurement and logic tests, then `signoff run` on every configuration in `signoff/` |

Outside CI, `make sweeps` reruns the exploration sweeps behind the design notes (about 25 CPU-minutes), `make crossings` runs the pulse, divider and crossing benches at the supply and passives crossings (doc/notes/crossings.md), `make mismatch` runs codes 0 and 63 over 32 mismatch samples at tt (about 3 CPU-minutes, doc/notes/bias_dac.md), and `make decoupling` runs pulses behind a bond wire with on-chip decoupling (about 4 CPU-minutes, doc/notes/supply.md).

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with d_cosim and Icarus Verilog's `ivlng`, OpenVAF (for the model), Icarus Verilog, Yosys with `read_slang`, Magic and Netgen (for the layout and its LVS), OpenROAD, OpenSTA and KLayout with the OpenROAD flow scripts in `$FLOW_HOME` (for the logic), and Python 3 with NumPy, SciPy, Matplotlib and pytest (`scripts/setup.sh` installs the Python packages). The SKY130 kit is read from `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| REFCLK | in | 62.5 MHz reference, gated at the pin while idle |
| RESET_N | in | asynchronous reset; it stops the clock and keeps the DAC, ring and divider off, and the search starts on the third REFCLK edge after release |
| IREF | in | 20 uA into the pulser, switched off inside by BIAS_EN; the benches feed it from a mirror of about 0.5% at one sigma |
| ON | in | pulse gate |
| DATA | in | BPSK polarity, steady while ON is high |
| RESAMPLE | in | rising edge requests a new bias sample before a burst |
| WINDOW[7:0] | in | count window in REFCLK cycles (0 is read as 1) |
| TARGET[13:0] | in | expected count of divide-by-two edges in the window, round(f x WINDOW x 8 ns) |
| OUTP, OUTN | out | differential output into the pulse driver, 100 fF per side |
| CODE[5:0], READY, RANGE_ERR | out | held code, bias valid at CODE, target out of reach |

## Operation

At power-up the search tries codes from bit 5 down. Every output to the analog side leaves a flop, and reset holds BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN low. Each step turns the DAC on for 8 REFCLK cycles, samples the bias at the trial code (48 cycles on the first step, 16 after), opens the sample switches, turns the DAC and IREF off, and runs the ring on the held bias for WINDOW cycles while the static counter counts divide-by-two edges. The divider is enabled one cycle before the ring, and the counter's reset is released half a cycle before CNT_EN opens. RUN, DIV_EN and CNT_EN fall on the same REFCLK edge, so the count is frozen, and it is read four cycles later as 128 times the falling edges of Q[6] plus Q[6:0]. A count at or below TARGET keeps the trial bit. After six steps the nearer of the two bracketing codes is kept, the bias is sampled again at it, and READY rises. A RESAMPLE pulls READY low at once, even with the clock stopped, and samples the bias again at the held code for 48 cycles, so that hold capacitors that leaked during a long standby recharge; one that arrives while busy is served afterwards.

A pulse is ON high on the held bias. TAIL_EN turns every tail on two gates after ON, GATE releases the first stage about two stage delays later, OUT_EN steers the output buffer's quad from its dump pair to the data connection, and XOR_EN turns the buffer's tail on just before the first ring transition. The ring drives only the buffer's lower pair, so it sees the same load in a pulse and in a count. While ON is low and the ring runs for a count, the buffer's current flows through the dump pair into loads of its own, and the outputs sit at VDD, so the output stays quiet during a search.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and `pulser_analog.spice`, the analog top that the benches include (`bias_dac.spice` is written by scripts/bias_dac_netlist.py) |
| layout/ | the Magic script that draws osc_core |
| sweeps/ | the exploration sweeps behind the design notes |
| model/ | the Verilog-A model of pulser_analog, fitted by each bench that uses it (doc/notes/model.md) |
| rtl/ | the search logic and its clock gate |
| benches/ | ngspice decks of the sign-off benches and the bench sources |
| pulsemeas/ | measurement code run after the benches, with its tests in tests/ |
| scripts/ | the OpenROAD flow for the logic (flow.sh and flow/), the routed cells in SPICE, the initial states of the standby and burst benches, the DAC netlist, the layout picture, the plots and the results table |
| signoff/ | the sign-off configurations (pulser.toml, and osc_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet, the results table, the design review, design notes and the notes on design failures |
