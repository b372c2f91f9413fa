# Pulser datasheet

The pulser is the pulse oscillator of an impulse-radio UWB transmitter for a body-area link, in SKY130 at 1.8 V. A three-stage CML ring with PMOS active loads runs on the 3494.4 MHz channel only while ON is high. Its first stage is a gated cell, so every pulse starts from the same state and stops within half a nanosecond, and an XOR output buffer swaps the output phases on DATA for BPSK without a mixer. A 6-bit current-steering DAC sets the ring's tails and loads together, so the frequency at a given code follows process and temperature. The bias is sampled onto MIM capacitors and held, so the DAC and the reference current are off between pulses. At power-up the pulser finds its own code with a binary search that counts divided ring edges against REFCLK, and then it sleeps on leakage until the host asks for a burst.

The IP is one analog macro (pulser_analog: bias_dac, bias_hold, pulse_seq, osc_core, cml_div2, static_div) and one routed logic block (pulser_logic). The host sees the pins below.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| REFCLK | in | 62.5 MHz reference; it is gated at the pin while the pulser is idle, and must run from a RESET_N release or a RESAMPLE edge until READY rises |
| RESET_N | in | asynchronous reset, active low; it stops the clock and holds the DAC, the sample switches, the ring and the divider off, so a held reset draws only standby power; the search starts on the third REFCLK edge after release |
| IREF | in | 20 uA into the pin, switched off inside by BIAS_EN |
| ON | in | pulse gate: the ring and the output buffer run while it is high; about 24 um of gate; low for at least 2.5 ns between pulses |
| DATA | in | BPSK polarity, steady while ON is high |
| RESAMPLE | in | a rising edge requests a new bias sample before a burst |
| WINDOW[7:0] | in | count window in REFCLK cycles (0 is read as 1); change it only while READY is high or RESET_N is low |
| TARGET[13:0] | in | expected count of divide-by-two edges in the window, round(f x WINDOW x 8 ns); 3494 for a 2 us window on the channel; change it only while READY is high or RESET_N is low |
| OUTP, OUTN | out | differential output into the pulse driver, 100 fF per side; both sit at VDD while ON is low |
| CODE[5:0] | out | the code that the search kept |
| READY | out | the held bias is valid at CODE; it falls at once on a RESAMPLE edge, even with REFCLK stopped |
| RANGE_ERR | out | TARGET lies below code 0 or above code 63, and the end code was kept |

## Operation

**Power-up search.** Releasing RESET_N starts a binary search from bit 5 down. Each step samples the bias at the trial code, releases the sample switches, turns the DAC and IREF off, and runs the ring on the held bias for WINDOW cycles while the counter takes divide-by-two edges, exactly as a pulse would run. A count at or below TARGET keeps the trial bit. After six steps the nearer of the two codes that bracket TARGET is kept, the bias is sampled again at it, and READY rises. With WINDOW = 125 (2 us) and TARGET = 3494 the search takes about 16 us from the release of RESET_N to READY.

One step of the search, in REFCLK cycles (the first sample of a search lasts 48 cycles, the later ones 16):

```
REFCLK   _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
CODE     ==X= trial code ===========================================X===
BIAS_EN  __/~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________________________
SAMPLE   __________/~~~~~~~~~~~~~~~~~\__________________________________
DIV_EN   ______________________________/~~~~~~~~~~~~~~~\_______________
RUN      __________________________________/~~~~~~~~~~~\_______________
CNT_EN   __________________________________/~~~~~~~~~~~\_______________
DIV_RST  ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~~~~~
           warm-up 8  sample 48 or 16  2   WINDOW        read 4  decide 1
```

Every output to the analog side leaves a flop. CODE, BIAS_EN, SAMPLE and DIV_RST change on the rising edge of REFCLK, and RUN, DIV_EN and CNT_EN on the falling edge, so the window opens half a cycle (8 ns) after the counter's reset is released and closes on one edge for all three. The count is read four cycles later as 128 times the falling edges of Q[6] plus Q[6:0]. READY changes on a falling edge, and a RESAMPLE edge clears it at once. doc/notes/search_sequence.md gives every edge.

**Burst.** Before a burst the host raises RESAMPLE. READY falls at once, the clock gate opens, and the bias is sampled again at the held code for 8 cycles of DAC warm-up and 48 cycles of sample, enough to recharge hold capacitors that leaked during a long standby. READY rises about 61 cycles (0.98 us) after the request, and pulses may follow for 1 us on the held bias. A request that arrives during a search or a resample is latched and served afterwards.

```
gclk       _____/~\_/~\_ ... _/~\_/~\_/~\______________________________ (REFCLK gated inside)
RESAMPLE   __/~~~~\____________________________________________________
READY      ~~~\_______________ ... ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
BIAS_EN    _______/~~~~~~~~~~~ ... ~~~\_________________________________
ON         ____________________________________/~~~\____/~~~\____/~~~\__
DATA       ====================================X=d0=X====X=d1=X====X=d2=X
OUTP-OUTN  ------------------------------------/\/\/\---/\/\/\---/\/\/\--
                                                 <= 1 us after READY
```

A pulse is ON high. TAIL_EN turns every tail on two gates after ON, the output buffer's tail among them, whose current goes to its dump pair. GATE releases the ring's first stage two gates after TAIL_EN, and the output buffer steers its current from the dump pair to the outputs as the first stage makes its first transition, so the forced start state stays off the output. When ON falls the output buffer's tail switches off one gate after ON's inverter, and the ring's tails follow, so both outputs return to VDD, which is zero differential. DATA selects the phase and must not change while ON is high. Within a pulse the frequency of the last nanosecond stays within 0.2% of the second at every corner (the chirp row).

**Standby.** Between bursts the tails, the DAC, the reference current and the divider are off, REFCLK is gated at the pin, and only leakage and the held bias remain. The same holds between the pulses of a burst, since the DAC's outputs reach their off levels within about 130 ns of BIAS_EN falling. A held RESET_N leaves the pulser in the same state, with the clock stopped.

## Conditions

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| IREF | 20 uA into the pin, from a PMOS mirror on VDD, within about 0.5% at one sigma (1% of IREF moves the whole tuning curve by about 0.9%) |
| REFCLK | 62.5 MHz |
| Output load | 100 fF per side (the pulse driver's input) |
| ON driver | a kit buf_2 or stronger at the pin; the benches drive ON from an inverter pair of about that strength fed through 50 ohm, which gives a 0.22 ns 10 to 90% edge at ss_cold, and start counts from ON's 50% point |
| ON low between pulses | at least 2.5 ns: after ON falls, the data steering takes up to 2.26 ns (ss_cold) to return the output buffer to its dump pair; the benches run pulses 5 ns apart |
| Hold time of the sampled bias | up to 1 us before a pulse |

## Results

Every figure in this section and the next comes from the CI run on a clean clone of commit 3f1a760 (`bash .ci/run`, started at 23:48 on 2026-12-23, 32.0 minutes on 8 cores), unless it names another run. The table holds every row of the specification and of the project's own, with its limit, its worst corner and its margin. The source column says what each bench simulates: the extracted core is osc_core from its layout (Magic, capacitance only) with the other analog blocks on their schematics, and the model is pulser_model fitted to that circuit by the bench itself at the same corner and mismatch sample. A negative margin is a missed row, and signoff/pending gives its reason.

<!-- results table: written by scripts/results_table.py -->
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
<!-- end of results table -->

The search_error rows run the search on the model, which counts at the pulse's own frequency. On transistors a count runs slower than a pulse on the same code, so a searched pulse lands higher than these rows by that offset (Supply, drift and host conditions). The divider_count row and the 32 ns system rows each see one phase of the free-running divider when the count window opens, and the divider count fails its row at other phases (Known limits).

## Characteristics by corner

Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 70 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 70 C). Pulse figures are on bias held for 1 us.

<!-- corner table: written by scripts/results_table.py -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error after a 2 us search, model (%) | 0.10 | 0.24 | 0.12 | 0.08 | 0.23 |
| Frequency error after a 32 ns search, transistors (%) | 2.55 | 2.03 | 0.15 | 1.35 | 1.74 |
| Frequency at code 0 (MHz) | 2785 | 2815 | 2913 | 2965 | 3028 |
| Frequency at code 63 (MHz) | 3961 | 4123 | 4547 | 3990 | 4148 |
| Largest step per code (%) | 0.91 | 0.76 | 0.81 | 0.66 | 0.73 |
| Smallest step per code (%) | 0.40 | 0.49 | 0.61 | 0.33 | 0.38 |
| Model against extracted core, worst code (%) | 0.22 | 0.17 | 0.20 | 0.15 | 0.09 |
| ON to 80% amplitude, code 0 / 63 (ns) | 0.40 / 0.34 | 0.46 / 0.42 | 0.45 / 0.41 | 0.33 / 0.29 | 0.33 / 0.29 |
| Release to below 10%, code 0 / 63 (ns) | 0.29 / 0.27 | 0.34 / 0.32 | 0.29 / 0.35 | 0.24 / 0.23 | 0.20 / 0.24 |
| Swing into 100 fF per side, code 0 / 63 (Vpp) | 1.83 / 1.45 | 1.89 / 1.34 | 1.60 / 0.82 | 1.68 / 1.46 | 1.49 / 1.26 |
| Correlation of DATA 0 and 1, code 0 / 63 | -0.998 / -0.991 | -0.997 / -0.982 | -0.993 / -0.956 | -0.999 / -0.999 | -0.998 / -0.994 |
| Chirp within a pulse, code 0 / 32 / 63 (%) | 0.13 / 0.04 / 0.08 | 0.07 / 0.05 / 0.05 | 0.04 / 0.08 / 0.14 | 0.05 / 0.02 / 0.07 | 0.09 / 0.04 / 0.07 |
| Divider count error, code 0 / 63 (counts) | 1.35 / 1.50 | 1.00 / 1.09 | 0.58 / 1.23 | 0.82 / 0.38 | 0.90 / 0.86 |
| Output during the search (mV) | 2.6 | 2.4 | 2.4 | 2.7 | 2.8 |
| Pulse after a resample from leaked hold (Vpp) | 1.64 | 1.57 | 1.32 | 1.58 | 1.42 |
| -10 dB bandwidth of a 3 ns pulse, model (MHz) | 507 | 506 | 506 | 504 | 504 |
| Code 0 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz) |  | 2605 | 2678 | 3000 | 3146 |
| Code 63 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz) |  | 3712 | 3888 | 4187 | 4432 |
| Standby, idle / between pulses / RESET_N held low / held reset after power-up (uW) |  |  |  |  | 3.14 / 3.21 / 3.20 / 3.83 |
<!-- end of corner table -->

The 2 us search on the model keeps codes 38, 34, 25, 33 and 26 at tt, ss_cold, ss_hot, ff_cold and ff_hot, and READY rises 16.0 us after RESET_N is released. The 32 ns search on transistors (the system bench) keeps codes 33, 37, 25, 30 and 23 and takes 4.23 us. Its coarser count explains the larger error: 56 counts in 32 ns resolve only 1.8% of frequency. Each of these figures is one phase of the free-running divider when the count window opens, and the count can gain or lose an edge at another phase (Known limits). In mismatch at tt (eight samples) code 0 lies between 2723 and 2863 MHz and code 63 between 3886 and 4059 MHz, the largest step is 0.95%, and the model's search keeps codes 33 to 42 with an error of at most 0.28%. Over 32 mismatch samples at tt (`make mismatch`, outside CI) the code-63 frequency has a standard deviation of 1.74% (doc/notes/bias_dac.md).

At tt a 3 ns pulse with its wake-up takes 48.6 pJ at code 0 and 57.0 pJ at code 63, from the ON edge to 1 ns after release. The standby power at ff_hot is 3.14 uW, with REFCLK running, the logic idle as its routed cells (taps and fill included) and the bias held, and 3.20 uW with RESET_N held low. Between the pulses of a burst, from 0.1 to 1 us after BIAS_EN falls at the end of a resample, the pulser draws 3.21 uW (burst bench), and in a reset held from power-up, from 0.1 to 1 us after a 50 ns supply ramp, 3.83 uW (powerup bench). With BIAS_EN low, the DAC holds VBP and its PMOS mirror gates at VDD and its other nodes at VSS (doc/notes/failure_dac_off_levels.md). The standby bench feeds the logic and the analog blocks from separate supplies:

| Part at ff_hot | Standby (uW) |
|---|---|
| analog blocks, leakage and held bias | 3.07 |
| logic leakage, routed cells | 0.070 |
| REFCLK at the clock gate, inside the logic | below 0.001 |
| in all | 3.14 |
| REFCLK pin and its routed wire, charged by the host's buffer | 2.64 |

The last line is not drawn from the pulser's supplies, so the standby rows leave it out. The standby bench adds the REFCLK net's 8.1 fF of wire from the routed block's SPEF and reads the charge that enters the pin on a rising edge (22.3 fC at ff_hot). The pulser and its REFCLK pin together take 5.78 uW while idle, above the specification's 5 uW, and signoff/pending lists it. Most of the analog part is leakage of L=0.15 devices that are off with the whole supply across them: the PMOS drivers of pulse_seq and the DAC's tail copies (doc/notes/failure_standby_leakage.md). The data buffers of osc_core and the larger drivers of pulse_seq that are off in standby are L=0.18, and the plan's budget of 4.0 uW is met.

The logic (pulser_logic) is 893 cells and 220 taps on sky130hd, 7725 um2 of cells, routed with no violation. At the kit's slow and fast corners with a 5% derate its worst setup slack is 0.67 ns (slow) and its worst hold slack 0.15 ns (fast), every output to the analog side leaves a flop, and a RESAMPLE at any of 128 phases of REFCLK gives whole clock pulses. The model agrees with the extracted core within 0.22% at every code and corner.

## Supply, drift and host conditions

The search runs at power-up, and a burst runs on the code it kept, so the host must keep the conditions of the last search close enough that the kept code stays on the channel. The table gives what each corner allows, from the same CI run:

<!-- host table: written by scripts/results_table.py -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Drift at a held code with temperature, bias sampled again (%/C) | +0.060 | +0.060 | +0.113 | +0.051 | +0.052 |
| Drift at a held code with supply, bias sampled again (%/mV) | -0.034 | -0.056 | -0.080 | -0.012 | -0.021 |
| Temperature change before a new search is needed (C) | 15 | 13 | 8 | 18 | 15 |
| Supply change before a new search is needed (mV) | 27 | 14 | 11 | 79 | 36 |
| Pushing on held bias, supply stepped after the sample (%/V) | 25.1 | 23.3 | 25.1 | 28.8 | 21.6 |
| Energy of a resample, code 0 / 32 / 63 (nJ) | 2.21 / 2.40 / 2.58 | 1.93 / 2.10 / 2.25 | 2.00 / 2.17 / 2.33 | 2.49 / 2.69 / 2.89 | 2.57 / 2.78 / 2.98 |
| DATA 1 pulse against the DATA 0 pulse before it, code 0 / 32 / 63 (%) | -0.12 / -0.14 / -0.18 | -0.23 / -0.20 / -0.20 | -0.19 / -0.16 / -0.24 | -0.09 / -0.14 / -0.01 | -0.11 / -0.05 / -0.04 |
<!-- end of host table -->

The drift rows come from the search bench's model fit, which runs the extracted core at code 32 with the bias sampled at 10 C and 50 mV either side of the corner (transistor runs). They are what a burst sees after a resample when temperature or supply has moved since the search. The allowed change is the 1% channel tolerance less the corner's own search error, divided by the drift, for temperature or supply alone. When both move, the two fractions add. As an example, slow silicon that searched at 0 C and then warms on skin runs fast by about 0.06 to 0.11% per degree, so it must search again after about 8 to 13 C. A new search takes 16 us with a 2 us window.

The search error behind the allowed changes is the model's, and the model counts at the pulse's own frequency (doc/notes/model.md). On transistors a count runs slower than a pulse on the same code, since the ring's load and bias are not the same with ON low, when the output buffer's current flows through its dump pair. The crossings note's code sweep read counts 0.31 to 0.95% slower than pulses, on live bias at the supply and passives crossings and on an earlier version (doc/notes/crossings.md). The sign-off does not measure this offset on held bias. The search keeps the code whose count matches TARGET, so a searched pulse lands higher than the model's search error by about that offset, and the allowed changes are smaller by that share of the 1%. Even the smallest of those figures, 0.31%, leaves slow silicon at ss_cold about 7 C of warming in place of the table's 13 C.

Within a burst the bias is held, so a change of VDD after the resample moves the frequency by the pushing row's figure (the pushing bench steps VDD by 50 mV either way after the sample, at code 32). VBP_H, the gate of the PMOS loads, is held mostly against VDD, where the loads' sources sit, and 8% of it against VSS. That share gives the loads back a little gate voltage as VDD rises, which offsets the ring's own slowing through its tails (doc/notes/failure_supply_pushing.md). At 29 %/V, 10 mV of droop costs 0.29% of the 1% tolerance.

A pulse draws about 9 mA at once (the energy row's 57 pJ at tt code 63 spread over the 3 ns pulse and its decay at 1.8 V), so a pulse's own droop through the bond wire moves its frequency within the pulse. The host must give the IP at least 3 nF between VDD and VSS within a supply loop of 1 nH or less (3 nF for each nH), on the IP's side of the bond wire. With that, the frequency moves by less than 0.19% within a 3 ns pulse at tt and ss_cold, inside the chirp row's 0.2%; 2 nF holds it within 0.24% (`make decoupling` on commit cabd5f5, doc/notes/supply.md, extracted core). Between about 100 pF and 1 nF the loop rings near the pulse's own length, which is the worst choice. A regulator that holds VDD within about 7 mV over a pulse serves as well.

The host must also observe these conditions:

- REFCLK must run from a RESET_N release or a RESAMPLE edge until READY rises. If it stops during a count, RUN stays high and the ring draws its pulse current (about 9 mA at tt, as above) until REFCLK returns.
- READY does not expire, but the rows on held bias hold for 1 us after the sample, so the host raises RESAMPLE before every burst. The table gives the energy of a resample, the DAC and IREF from the start of BIAS_EN to its end, scaled to the 56 cycles of a resample.
- DATA 1 pulses run slightly slower than DATA 0 pulses (the table's last row, the pulse bench's DATA 1 pulse 5 ns after its DATA 0 pulse on the same held bias, extracted core). The difference lies well inside the tolerance, and the search counts with the output buffer's dump pair, not with either DATA state.

## Curves

The frequency of each code on held bias, from the tuning bench at each corner, with the model fitted in the same runs (extracted core, drawn by scripts/plots.py):

![Frequency against code](img/tuning.png)

The two BPSK pulses at tt, code 0, from the pulse bench (extracted core):

![Pulses for DATA 0 and DATA 1](img/pulse.png)

The spectrum of a 3 ns pulse of the model at the code nearest the channel, at each corner, against the reference pulse model of a sine gated for 3 ns (Vauche et al., "Ultra-wideband voltage controlled oscillator with commutable phases for BPSK implementation", IEEE NEWCAS 2015, Section II.B, equations 2 to 8), whose -10 dB bandwidth is 500 MHz:

![Spectrum of a 3 ns pulse](img/spectrum.png)

The drawn core, 121.2 x 52.0 um (6305 um2), from layout/osc_core.tcl (drawn by scripts/layout_png.py):

![osc_core layout](img/osc_core_layout.png)

## Known limits of this version

Start meets its 0.5 ns row at every corner and code on the extracted core, at most 0.46 ns (ss_cold code 0), and 0.42 ns at ss_cold code 63, the point of its budget (doc/notes/pulse_seq.md). Its margin rests on the first output half-cycle: at ss_hot code 63 it reaches 0.86 of the final amplitude against the 0.8 that start reads, and a GATE driver 2 um wider takes it under (doc/notes/failure_start_steering.md). The swing holds its row by 3.0% at ss_hot code 63 (0.82 Vpp) and the pushing row by 4.0% at ff_cold (28.8 %/V). At fast devices and code 0 the ring's forced start state reaches the output at up to 11% of the amplitude before the first stage's first transition, and the DATA 0 and DATA 1 pulses correlate at -0.956 at ss_hot code 63.

The divider count row is met at the one phase that the divider bench's fixed timing gives, by 0.2% at tt code 63 (1.50 counts), and not at every phase. With DIV_EN high and the ring stopped the divider free-runs and DIV_OUT toggles rail to rail, so the count error depends on the divider's phase when CNT_EN opens, which the bench does not sweep. At tt code 0 with the search's own timing, moving DIV_EN in 50 ps steps gave 2.14, 1.13, 1.13, 2.14 and 2.14 counts (runs outside CI, doc/notes/cml_div2.md), so the 1.5-count row fails there at other phases. The 32 ns search figures above are one phase each, and a 32 ns whole-circuit run at ss_hot at another phase kept code 26 with its pulse 3.08% off, where the corner table's worst is 2.55% at tt. In a 2 us window one edge is 0.03%, so no requirement is missed, but a host that picks a short WINDOW gets a larger error than these figures show.

At the supply crossings, run outside CI, start, stop and swing hold their rows. The chirp within a pulse reaches 0.53% at slow devices, 1.9 V and code 0 (0.21% at code 32, 0.11% or less at code 63), where the ring settles over its first 2 ns. The divider count reaches 1.59 at fast devices, 1.7 V and 0 C, and 1.54 at slow devices, 1.9 V and code 63, against its 1.5-count row (doc/notes/crossings.md).

The wake-up kick on the held bias is over its budget. When the tails switch on, VBP_H steps by 3 to 5 mV and VBN_H by 1 to 5 mV, which moves the frequency by 1.5 to 2.3% against the 0.3% allowed (pulse bench at tt, ss_cold and ff_hot, extracted core, doc/notes/bias_hold.md). The kick is the same in a count and in a pulse, so the search measures it and the frequency rows include it. Cancelling it would slow every code by 2 to 4% and needs the DAC's range moved up first.

Mismatch moves the whole tuning curve by 1.74% at one sigma (32 samples at tt, `make mismatch`, on an earlier version with the same ring and a DAC without the pull-ups that are off during the sample) against the plan's 1%, with the benches' reference at about 0.5%. Code 63 stayed above 3834 MHz in every sample, so the channel remains reachable. At slow devices, 1.9 V and 0 C, code 63 reaches 3712 MHz, inside the span but short of the plan's 3% margin (3780 MHz). The host's buffer spends another 2.64 uW on the REFCLK pin and its wire while the pulser is idle, so the pulser and its pin take 5.78 uW. signoff/pending lists each of these items with its reason.
