# Pulser: gated CML ring for an impulse-radio UWB transmitter

The pulser is the pulse oscillator of an impulse-radio UWB transmitter for a wearable patch, in SKY130 at 1.8 V. A three-stage CML ring with PMOS active loads runs on the 3494.4 MHz channel only while ON is high. Its first stage is a gated cell, so every pulse starts from the same state and stops almost at once, and an XOR output buffer swaps the output phases on DATA for BPSK. A 6-bit current-steering DAC sets the load bias, which is sampled onto MIM capacitors and held, so the DAC and the reference current are off between pulses. At power-up a binary search in SystemVerilog finds its own code by counting divided ring edges against REFCLK.

```
 IREF, BIAS_EN, CODE[5:0]        SAMPLE                 VBP_H, VBN_H
        |                          |                        |
   [bias_dac] --VBP, VBN--> [bias_hold] -------------------+
                                                            |
 ON, RUN --> [pulse_seq] --TAIL_EN, GATE, OUT_EN--> [osc_core: 3 x cml_stage, cml_xor,
 DATA ---------------------------------------------->  tap and dummy buffers] --> OUTP, OUTN
                                                            | tap
 DIV_EN, DIV_RST, CNT_EN --------------------> [cml_div2] -> [static_div] -> Q[6:0]
                                                                              |
 REFCLK, RESET_N, RESAMPLE, WINDOW, TARGET --> [pulser_logic (search)] <------+
                 --> CODE, BIAS_EN, SAMPLE, RUN, DIV_EN, DIV_RST, CNT_EN, READY, RANGE_ERR
```

## Results

All figures come from one run of `signoff run signoff/pulser.toml` on 2026-12-21, on the schematic (SPICE netlists with junction areas and estimated wire loads), at five corners and with eight mismatch samples at tt. doc/results.md lists every row and doc/datasheet.md gives them by corner. signoff/pending gives the reason for each row that is not met. The whole circuit finds its code on transistors at every corner.

| Figure | Limit | Typical (tt) | Worst over the corners | Status |
|---|---|---|---|---|
| Frequency error after a 32 ns search, whole circuit | 5% | 0.85% (code 43) | 1.74% at ff_hot | met |
| Output during the search (ON low) | 40 mV | 37.5 mV | tt only | met |
| Frequency at code 0 | at most 3320 MHz | 2154 MHz | 3059 MHz at ff_cold | met |
| Frequency at code 63 | at least 3670 MHz | 4390 MHz | 3953 MHz at ss_cold | met |
| Largest step per code | 1.5% | 1.36% | 2.04% at ss_hot, 2.20% in mismatch | open |
| Smallest step per code | at least 0 | 0.96% | 0.30% at ff_cold | met |
| ON edge to 80% amplitude, codes 0 and 63 | 0.5 ns | 0.66, 0.54 ns | 0.85 ns at ss_cold code 0 | open |
| Release to below 10%, static level included | 0.5 ns | 0.23, 0.20 ns | 0.27 ns at ss_cold code 0 | met |
| Differential swing into 100 fF per side | 0.8 Vpp | 0.88, 0.81 Vpp | 0.62 Vpp at ff_hot code 63 | open |
| Correlation of the DATA 0 and DATA 1 pulses | -0.9 | -0.998, -0.993 | -0.969 at ff_hot code 63 | met |
| Energy of a 3 ns pulse with wake-up | 100 pJ | 33.6, 40.6 pJ | tt only | met |
| Standby power, logic and held bias (ff_hot) | 5 uW | | 1.99 uW | met |
| Divider count against the ring's period, 32 ns | 1.5 counts | 1.12, 0.85 | 1.59 at ff_hot code 0 | open |

The plots below are drawn by scripts/plots.py from the same run.

![Frequency against code](doc/img/tuning.png)

![Pulses for DATA 0 and DATA 1](doc/img/pulse.png)

The 2 us search on the model, the model's agreement, the logic bench and the flow are not built yet, and no block is laid out; signoff/pending lists them.

## Using it

Two commands do everything on a fresh machine, from a clone of this repository:

| Command | What it does |
|---|---|
| `make setup tt` | installs what is missing, builds the logic, and runs the whole circuit (a 32 ns search on transistors with the logic in Icarus, then one pulse) at the typical corner |
| `make setup check` | installs what is missing, builds everything, runs the measurement and logic tests, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with d_cosim and Icarus Verilog's `ivlng`, Icarus Verilog, Yosys with `read_slang`, and Python 3 with NumPy, SciPy and pytest (`scripts/setup.sh` installs the Python packages). The SKY130 kit is read from `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| REFCLK | in | 62.5 MHz reference, gated at the pin while idle |
| RESET_N | in | asynchronous reset; the search starts when it is released |
| IREF | in | 20 uA into the pulser, switched off inside by BIAS_EN |
| ON | in | pulse gate |
| DATA | in | BPSK polarity, steady while ON is high |
| RESAMPLE | in | rising edge requests a new bias sample before a burst |
| WINDOW[7:0] | in | count window in REFCLK cycles (0 is read as 1) |
| TARGET[13:0] | in | expected count of divide-by-two edges in the window, round(f x WINDOW x 8 ns) |
| OUTP, OUTN | out | differential output into the pulse driver, 100 fF per side |
| CODE[5:0], READY, RANGE_ERR | out | held code, bias valid at CODE, target out of reach |

## Operation

At power-up the search tries codes from bit 5 down. Each step samples the bias at the trial code for 48 REFCLK cycles, opens the sample switches, turns the DAC and IREF off, and runs the ring on the held bias for WINDOW cycles while the static counter counts divide-by-two edges. RUN, DIV_EN and CNT_EN fall on the same REFCLK edge, so the count is frozen, and it is read four cycles later as 128 times the falling edges of Q[6] plus Q[6:0]. A count at or below TARGET keeps the trial bit. After six steps the nearer of the two bracketing codes is kept, the bias is sampled again at it, and READY rises. A RESAMPLE pulls READY low at once, even with the clock stopped, and samples the bias again at the held code; one that arrives while busy is served afterwards.

A pulse is ON high on the held bias. TAIL_EN turns every tail on at once, GATE releases the first stage a little later, and OUT_EN opens the output short. While ON is low and the ring runs for a count, a PMOS switch shorts OUTP to OUTN, so the output stays quiet during a search.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and `pulser_analog.spice`, the analog top that the benches include |
| rtl/ | the search logic and its clock gate |
| benches/ | ngspice decks of the sign-off benches and the bench sources |
| pulsemeas/ | measurement code run after the benches, with its tests in tests/ |
| scripts/ | logic mapping onto kit cells, netlist conversion and the standby initial state |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the notes on design failures |
