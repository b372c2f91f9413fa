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
| ON | in | pulse gate: the ring and the output buffer run while it is high |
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

A pulse is ON high. TAIL_EN turns every tail on two gates after ON, GATE releases the ring's first stage about two stage delays later, and the output buffer steers its current from its dump pair to the outputs. When ON falls every tail switches off and both outputs return to VDD, which is zero differential. DATA selects the phase and must not change while ON is high.

**Standby.** Between bursts the tails, the DAC, the reference current and the divider are off, REFCLK is gated at the pin, and only leakage and the held bias remain. A held RESET_N leaves the pulser in the same state, with the clock stopped.

## Conditions

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| IREF | 20 uA into the pin, from a PMOS mirror on VDD, within about 0.5% at one sigma (1% of IREF moves the whole tuning curve by about 0.9%) |
| REFCLK | 62.5 MHz |
| Output load | 100 fF per side (the pulse driver's input) |
| Hold time of the sampled bias | up to 1 us before a pulse |

## Results

Every figure in this section and the next comes from the CI run on a clean clone of commit e10dcd8 on 2026-12-23 (`bash .ci/run`, started at 03:41, 31.6 minutes on 8 cores), unless it names another run. The table holds every row of the specification and of the project's own, with its limit, its worst corner and its margin. The source column says what each bench simulates: the extracted core is osc_core from its layout (Magic, capacitance only) with the other analog blocks on their schematics, and the model is pulser_model fitted to that circuit by the bench itself at the same corner and mismatch sample. A negative margin is a missed row, and signoff/pending gives its reason.

<!-- results table: written by scripts/results_table.py -->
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
<!-- end of results table -->

## Characteristics by corner

Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 70 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 70 C). Pulse figures are on bias held for 1 us.

<!-- corner table: written by scripts/results_table.py -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error after a 2 us search, model (%) | 0.10 | 0.31 | 0.12 | 0.09 | 0.19 |
| Frequency error after a 32 ns search, transistors (%) | 1.51 | 2.08 | 0.93 | 1.27 | 1.70 |
| Frequency at code 0 (MHz) | 2784 | 2814 | 2914 | 2964 | 3026 |
| Frequency at code 63 (MHz) | 3960 | 4123 | 4548 | 3990 | 4150 |
| Largest step per code (%) | 0.74 | 0.78 | 0.83 | 0.60 | 0.64 |
| Smallest step per code (%) | 0.42 | 0.46 | 0.59 | 0.34 | 0.40 |
| Model against extracted core, worst code (%) | 0.14 | 0.14 | 0.21 | 0.15 | 0.08 |
| ON to 80% amplitude, code 0 / 63 (ns) | 0.63 / 0.53 | 0.71 / 0.70 | 0.69 / 0.78 | 0.40 / 0.46 | 0.53 / 0.46 |
| Release to below 10%, code 0 / 63 (ns) | 0.39 / 0.25 | 0.35 / 0.48 | 0.46 / 0.39 | 0.34 / 0.32 | 0.31 / 0.32 |
| Swing into 100 fF per side, code 0 / 63 (Vpp) | 1.83 / 1.46 | 1.90 / 1.34 | 1.60 / 0.83 | 1.68 / 1.46 | 1.49 / 1.26 |
| Correlation of DATA 0 and 1, code 0 / 63 | -0.999 / -0.998 | -0.994 / -0.998 | -0.992 / -0.989 | -0.999 / -0.999 | -0.999 / -0.999 |
| Divider count error, code 0 / 63 (counts) | 1.42 / 1.57 | 0.08 / 0.00 | 0.49 / 1.13 | 1.38 / 0.94 | 0.97 / 0.93 |
| Output during the search (mV) | 2.4 | 2.4 | 2.4 | 2.2 | 2.3 |
| Pulse after a resample from leaked hold (Vpp) | 1.63 | 1.58 | 1.32 | 1.58 | 1.42 |
| -10 dB bandwidth of a 3 ns pulse, model (MHz) | 514 | 518 | 522 | 510 | 513 |
| Code 0 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz) |  | 2603 | 2678 | 3002 | 3143 |
| Code 63 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz) |  | 3710 | 3887 | 4187 | 4430 |
| Standby, idle / RESET_N held low (uW) |  |  |  |  | 4.42 / 4.48 |
<!-- end of corner table -->

The 2 us search on the model keeps codes 38, 33, 25, 33 and 26 at tt, ss_cold, ss_hot, ff_cold and ff_hot, and READY rises 16.0 us after RESET_N is released. The 32 ns search on transistors (the system bench) keeps codes 35, 37, 26, 30 and 23 and takes 4.23 us. Its coarser count explains the larger error: 56 counts in 32 ns resolve only 1.8% of frequency. In mismatch at tt (eight samples) code 0 lies between 2730 and 2873 MHz and code 63 between 3856 and 4072 MHz, the largest step is 0.88%, and the model's search keeps codes 32 to 43 with an error of at most 0.25%. Over 32 mismatch samples at tt (`make mismatch`, outside CI) the code-63 frequency has a standard deviation of 1.74% (doc/notes/bias_dac.md).

At tt a 3 ns pulse with its wake-up takes 48.8 pJ at code 0 and 57.1 pJ at code 63, from the ON edge to 1 ns after release. The standby power at ff_hot is 4.42 uW, with REFCLK running, the logic idle as its routed cells (taps and fill included) and the bias held, and 4.48 uW with RESET_N held low. The standby bench feeds the logic and the analog blocks from separate supplies:

| Part at ff_hot | Standby (uW) |
|---|---|
| analog blocks, leakage and held bias | 4.35 |
| logic leakage, routed cells | 0.070 |
| REFCLK at the clock gate, inside the logic | below 0.001 |
| in all | 4.42 |
| REFCLK pin and its routed wire, charged by the host's buffer | 2.64 |

The last line is not drawn from the pulser's supplies, so the standby rows leave it out. The standby bench adds the REFCLK net's 8.1 fF of wire from the routed block's SPEF and reads the charge that enters the pin on a rising edge (22.3 fC at ff_hot). The pulser and its REFCLK pin together take 7.06 uW while idle, above the specification's 5 uW, and signoff/pending lists it. Most of the analog part is leakage of L=0.15 devices that are off with the whole supply across them: the PMOS drivers of pulse_seq and the DAC's tail copies (doc/notes/failure_standby_leakage.md). The plan's budget of 4.0 uW is not met.

The logic (pulser_logic) is 893 cells and 220 taps on sky130hd, 7725 um2 of cells, routed with no violation. At the kit's slow and fast corners with a 5% derate its worst setup slack is 0.67 ns (slow) and its worst hold slack 0.15 ns (fast), every output to the analog side leaves a flop, and a RESAMPLE at any of 128 phases of REFCLK gives whole clock pulses. The model agrees with the extracted core within 0.21% at every code and corner.

## Supply, drift and host conditions

The search runs at power-up, and a burst runs on the code it kept, so the host must keep the conditions of the last search close enough that the kept code stays on the channel. The table gives what each corner allows, from the same CI run:

<!-- host table: written by scripts/results_table.py -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Drift at a held code with temperature, bias sampled again (%/C) | +0.061 | +0.061 | +0.118 | +0.052 | +0.050 |
| Drift at a held code with supply, bias sampled again (%/mV) | -0.034 | -0.056 | -0.080 | -0.012 | -0.020 |
| Temperature change before a new search is needed (C) | 15 | 11 | 7 | 17 | 16 |
| Supply change before a new search is needed (mV) | 27 | 12 | 11 | 77 | 40 |
| Pushing on held bias, supply stepped after the sample (%/V) | 25.3 | 21.0 | 24.7 | 27.2 | 20.3 |
| Energy of a resample, code 0 / 63 (nJ) | 2.21 / 2.59 | 1.94 / 2.27 | 2.00 / 2.34 | 2.49 / 2.91 | 2.58 / 2.99 |
| DATA 1 pulse against the DATA 0 pulse before it, code 0 / 63 (%) | -0.11 / -0.18 | -0.23 / -0.20 | -0.09 / -0.27 | -0.08 / -0.13 | -0.17 / -0.09 |
<!-- end of host table -->

The drift rows come from the search bench's model fit, which runs the extracted core at code 32 with the bias sampled at 10 C and 50 mV either side of the corner (transistor runs). They are what a burst sees after a resample when temperature or supply has moved since the search. The allowed change is the 1% channel tolerance less the corner's own search error, divided by the drift, for temperature or supply alone. When both move, the two fractions add. As an example, slow silicon that searched at 0 C and then warms on skin runs fast by about 0.06 to 0.12% per degree, so it must search again after about 7 to 11 C. A new search takes 16 us with a 2 us window.

Within a burst the bias is held, so a change of VDD after the resample moves the frequency by the pushing row's figure (the pushing bench steps VDD by 50 mV either way after the sample, at code 32). VBP_H, the gate of the PMOS loads, is held mostly against VDD, where the loads' sources sit, and 8% of it against VSS. That share gives the loads back a little gate voltage as VDD rises, which offsets the ring's own slowing through its tails (doc/notes/failure_supply_pushing.md). At 27 %/V, 10 mV of droop costs 0.27% of the 1% tolerance.

A pulse draws about 9 mA at once (the energy row's 57 pJ at tt code 63 spread over the 3 ns pulse and its decay at 1.8 V), so a pulse's own droop through the bond wire moves its frequency within the pulse. The host must give the IP at least 2 nF between VDD and VSS within a supply loop of 1 nH or less (2 nF for each nH), on the IP's side of the bond wire. With that, the frequency moves by less than 0.3% within a 3 ns pulse at tt and ss_cold (`make decoupling`, doc/notes/supply.md, extracted core). Between about 100 pF and 1 nF the loop rings near the pulse's own length, which is the worst choice. A regulator that holds VDD within 12 mV over a pulse serves as well.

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

Start misses its 0.5 ns row on the extracted core: 0.78 ns at ss_hot code 63, 0.71 ns at ss_cold and 0.63 ns at tt code 0. About 0.2 ns passes from ON to GATE and another 0.3 ns from GATE to 80% of the output (doc/notes/failure_start_extracted.md). Stop holds its row by 4% at ss_cold code 63 (0.48 ns), and the swing by 3.7% at ss_hot code 63 (0.83 Vpp), because the larger LSB that brings code 63 into the span at slow devices and 1.9 V runs the ring faster there.

The divider count misses its own 1.5-count row at tt code 63 by 0.07 counts (1.57). The divider adds about one edge while it pulls in from its free-running state at ring start.

The wake-up kick on the held bias is over its budget. When the tails switch on, VBP_H steps by 3 to 5 mV and VBN_H by 1 to 5 mV, which moves the frequency by 1.5 to 2.3% against the 0.3% allowed (pulse bench at tt, ss_cold and ff_hot, extracted core, doc/notes/bias_hold.md). The kick is the same in a count and in a pulse, so the search measures it and the frequency rows include it. Cancelling it would slow every code by 2 to 4% and needs the DAC's range moved up first.

Mismatch moves the whole tuning curve by 1.74% at one sigma (32 samples at tt, `make mismatch`) against the plan's 1%, with the benches' reference at about 0.5%. Code 63 stays above 3834 MHz in every sample, so the channel remains reachable. At slow devices, 1.9 V and 0 C, code 63 reaches 3710 MHz, inside the span but short of the plan's 3% margin (3780 MHz). Standby is 4.42 uW against the plan's 4.0 uW, and the host's buffer spends another 2.64 uW on the REFCLK pin and its wire while the pulser is idle. signoff/pending lists each of these items with its reason.
