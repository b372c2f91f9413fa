# Pulser model

model/pulser.va (module `pulser_model`) is a behavioural model of pulser_analog with the same ports in the same order, so a bench can put it in place of the transistors. It holds the bias DAC, the sample-and-hold, the gated ring with its output buffer, and the divide-by-two with the static counter. `make model` compiles it with OpenVAF into build/model/pulser.osdi, which signoff/pulser.toml loads for every simulation (`[spice] osdi`, written into each run's spice/.spiceinit). The defaults in the file are only starting values. Every bench that uses the model first fits it to block simulations at its own corner and mismatch sample (`fit` in pulsemeas/model.py), and nothing is shared between benches.

The search bench runs the full search with WINDOW = 125 (2 us windows) and TARGET = 3494 on the model with the logic in Icarus, then one pulse after READY. The spectrum bench takes a 3 ns pulse of the model at the code nearest the channel. The tuning bench fits the model as well and compares it with the transistors at every code.

## Equations

Every logic input is read as a smooth threshold at VDD/2, s(v) = (1 + tanh((v - VDD/2) / (0.02 VDD))) / 2. Internal nodes hold the current in uA, the ring phase in cycles and the count in counts.

| Part | Equation |
|---|---|
| DAC current | I = dac_offset + sum over k of dac_bitk s(CODEk) |
| Hold | sample_time dIh/dt = s(SAMPLE) (s(BIAS_EN) I - Ih) |
| Current ratio | x = ln(Ih / current_center) |
| Frequency | f = frequency_center exp(frequency_slope x + frequency_curvature x^2) (1 + frequency_supply (VDD - supply_center)) (1 + frequency_temperature (T - temperature_center)) |
| Amplitude | A, the differential peak, in the same form with the amplitude_ parameters |
| Ring running | r = b (1 - (1 - s(ON)) (1 - s(RUN)) (1 - e')), with b a smooth step at half of dac_offset on Ih, and e' a step at 1% of the envelope |
| Phase | dphi/dt = r f, pulled back to zero in 0.1 ns while r is zero |
| Envelope | two equal lags on s(ON), each with envelope_rise while ON is high and envelope_fall while it is low |
| Outputs | OUTP = VDD - A b e (1 - d sin 2 pi phi) / 2, OUTN = VDD - A b e (1 + d sin 2 pi phi) / 2, d = +1 for DATA low and -1 for DATA high |
| Count | dn/dt = r s(DIV_EN) s(CNT_EN) f / 2, pulled to 0.5 in 0.1 ns while DIV_RST is high |
| Counter bits | Qk = VDD (1 - tanh(3 P sin(2 pi n / P))) / 2 with P = 2^(k+1) |

Outside the fitted range of currents (the DAC's code 0 to code 63) the exponent of f and A goes on along its tangent, so the model stays smooth and finite on a held current far off, such as before the first sample. The smooth step b keeps the ring at rest while the held current is below half the offset, as on an unsampled hold.

Qk is high while frac(n / 2^(k+1)) >= 0.5, so Q[6:0] reads floor(n), the count of divide-by-two rising edges since the reset. Near an edge of any bit the argument of tanh is 6 pi times the distance from the edge in counts, so every edge is about 0.12 counts wide (10% to 90%) for every bit. The reset value of 0.5 counts is half a count from the nearest edge, which leaves every bit low to within 1e-5 of VDD. The bits are algebraic in n, so the solver's step during a 2 us window is set by REFCLK and the logic, not by Q0. Only the output needs a fine step, and the model bounds it to 1/40 of a ring period while ON is high or the envelope has not yet died away.

IREF is a 50 kOhm load while BIAS_EN is high, so the reference source sees a load. The DAC current does not follow it, and no supply current is modelled.

## Fit

`fit(folder)` runs one ngspice deck on the tuning bench's own circuit (pulsemeas/circuit.py): bias_dac, bias_hold, pulse_seq, the extracted osc_core and cml_div2 as the tap load, with the bench's drivers and reference mirror. Both decks list the same instances in the same order, so a mismatch sample draws the same devices in each. The deck first sweeps the code from 0 to 63 in DC with BIAS_EN and SAMPLE high and reads the current of XMreplica, the DAC's diode-connected copy of a ring load, which carries the whole DAC current. It then runs eleven short pulses: at each of them the operating point has the sample switches closed at the code, SAMPLE falls at 2 ns and BIAS_EN at 18 ns, and ON is high from 30 to 33 ns. Each pulse is measured as the tuning and pulse benches measure theirs (pulsemeas/waveform.py).

| Parameter | Fitted from |
|---|---|
| dac_offset, dac_bit0 to dac_bit5 | least squares over the 64 currents of the DC sweep |
| current_center | geometric mean of the smallest and largest current of the sweep (codes 0 and 63 of a working DAC) |
| current_low, current_high | the smallest and largest current of the sweep |
| frequency_center, frequency_slope, frequency_curvature | a quadratic fit of ln f against x at codes 0, 10, 21, 32, 42, 53 and 63, f from the zero crossings between 1 ns after ON and release |
| amplitude_center, amplitude_slope, amplitude_curvature | the same fit of the median half-cycle peak from 1.5 ns after ON to release |
| frequency_supply, amplitude_supply | central difference at code 32 over VDD - 0.05 V and VDD + 0.05 V, with the DAC live, so it is the whole sensitivity at a fixed code |
| frequency_temperature, amplitude_temperature | the same over the corner's temperature -10 C and +10 C |
| envelope_rise | median over the seven codes of the start (ON edge to the first half-cycle peak at 80%) / 2.994 |
| envelope_fall | median of the stop (release to below 10%, static level included) / 3.890 |
| supply_center, temperature_center | the corner's |
| sample_time, restart_time, input_width, count_sharpness, count_start | fixed at 20 ns, 0.1 ns, 0.02, 3 and 0.5 |

Two equal lags reach 80% of their step after 2.994 time constants and fall to 10% after 3.890, which is where the two divisors come from. The start and stop are taken on half-cycle peaks, so they are known to about half a ring period.

With the DAC of a single replica finger, the DC sweep at tt gave 93.57 uA at code 0 and 0.687 uA per LSB, against 95 uA (19 reference devices at 5 uA) and 10 uA / 14 = 0.714 uA by hand. The present DAC, four replica fingers with every current four times larger, fits at about 374 uA and 3.08 uA per LSB. The least-squares DAC leaves at most 0.011 uA (0.016 LSB) at any code, so the bits add up as a current-steering DAC should. A bit with half its sinks shows as half its weight: with tests/faults/dac_bit_half_sinks.patch applied, the fit at tt gives dac_bit4 = 5.50 uA against 10.99 uA.

The fit's pulses start from an operating point with the sample switches closed, not from a 768 ns sample after the previous code and 1 us of hold as in the tuning bench. A run of the fit deck at all 64 codes at tt, outside the benches, gave every frequency within -0.25% to +0.09% of the tuning bench's.

## Why a log-quadratic

Fitting ln f against ln I over all 64 codes of the tuning bench's transistor curves gives the largest error below. A power law misses by up to 0.95% at ss_hot, whose curve bends upward most. The log-quadratic takes that out, and a cubic adds nothing beyond the measuring noise. The amplitude falls with current at every corner, by 0.3 to 1.4 in ln A per unit of x, and bends as well, so it takes the same form.

| Corner | Power law | Log-quadratic | Cubic in ln I |
|---|---|---|---|
| tt | 0.11% | 0.11% | 0.09% |
| ss_cold | 0.31% | 0.23% | 0.24% |
| ss_hot | 0.95% | 0.27% | 0.17% |
| ff_cold | 0.42% | 0.13% | 0.10% |
| ff_hot | 0.29% | 0.09% | 0.09% |

The supply and temperature terms are plain linear factors, since the benches run the model only at the corner of its own fit and a single step each way is what the budget allows. At a fixed code the frequency falls by 1% to 7% for 0.1 V more supply and rises by 0.05% to 0.1% per degree.

## Model against the transistors

Each row is one run of `signoff sim signoff/pulser.toml BENCH --corner CORNER --samples 0` on commit b50156e for the tuning, search and spectrum benches (the extracted osc_core, the other blocks on their schematics). The model error is the worst |f_model / f_transistor - 1| over the 64 codes of the tuning bench, with the model fitted in the same run. The search error is against 3494.4 MHz, of the model's pulse after the search.

| Corner | Model error, worst code | Search code | Search error | -10 dB bandwidth (MHz) |
|---|---|---|---|---|
| tt | 0.17% (code 14) | 43 | 0.20% | 514 |
| ss_cold | 0.22% (code 12) | 39 | 0.12% | 518 |
| ss_hot | 0.21% (code 41) | 29 | 0.14% | 523 |
| ff_cold | 0.16% (code 50) | 37 | 0.17% | 514 |
| ff_hot | 0.09% (code 6) | 30 | 0.08% | 513 |

In eight mismatch samples at tt (`signoff sim signoff/pulser.toml search --corner tt --samples 8`) the search kept codes 30 to 50, with errors from 0.006% to 0.22%. Two mismatch samples of the tuning bench at tt (`--corner tt --samples 2`, commit 8d55484) gave a model error of 0.14% and 0.24%, so the fit deck draws the same devices as the tuning deck. The transistor pulse at code 43 of the all-code fit run at tt has a -10 dB bandwidth of 524 MHz, against 514 MHz for the model at the same code.

## CPU time

Measured with /usr/bin/time around `signoff sim` on commit b50156e, with up to three simulations running at once and other work on the machine.

| Bench | CPU per run (s) |
|---|---|
| search (fit, then the model and the logic for 16 us) | 41 to 55 at the corners, 38 on average over tt and its eight samples |
| spectrum (fit, then one pulse of the model) | 30 to 47 |
| tuning | 190 to 249, against 159 at tt before the model was added |
| fit alone, at tt | 37 |

The fit is the cost: eleven 36 ns pulses of the extracted core at about 3 s each, and the DC sweep. The search itself takes about 3 s and the model's 64 codes in the tuning bench about 1 s.

The planted fault (tests/faults/dac_bit_half_sinks.patch) was applied to a copy of the tree and the search bench run at every corner. The search lands on code 32 at ss_hot with an error of 1.74% and at ff_hot with 0.995%, against 0.14% and 0.08% without the fault, and stays within 0.22% at tt, ss_cold and ff_cold. On the present DAC, with the patch regenerated for its netlist, the search errs by 2.10% at ss_hot and 1.85% at ff_hot.
