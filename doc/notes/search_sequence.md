# Search sequence and output timing

The search (rtl/search.sv) is a state machine on the gated clock, and every output to the analog side leaves a flop. BIAS_EN, SAMPLE and DIV_RST are decoded from the next state and registered, so they move on the same rising edge as the state itself. Before this change they were decoded from the state register after the flops. From COUNTING to SETTLE two state bits change on one edge, one falling and one rising, and the OR in DIV_RST's decode passes the gap between them as a runt when the falling output leads by more than about 0.1 ns. The lead grows with the load on the flops, so at routed loads the runt could clear the counter inside the window and the search would end at code 63. A flop cannot glitch that way. No transistor run of the old decode is part of this repository.

## Outputs

| Output | Moves on | In reset | Note |
|---|---|---|---|
| CODE[5:0] | rising edge | 32 | the trial code, the kept code once READY is high |
| BIAS_EN | rising edge | low | high in warm-up, sample and the cycle after |
| SAMPLE | rising edge | low | |
| DIV_RST | rising edge | high | low while the window is open and until the count is read |
| DIV_EN | falling edge | low | one cycle ahead of RUN |
| RUN, CNT_EN | falling edge | low | |
| READY | falling edge | low | a RESAMPLE edge clears it at once, with the clock stopped too |
| RANGE_ERR | rising edge | low | |

The flow bench checks that each output of the routed netlist is a flop's Q through nothing but buffers, inverters and delay cells (flow.unflopped_outputs, row flow_unflopped). The netlist before this change had four outputs that failed it: BIAS_EN, SAMPLE, DIV_RST and READY.

## One step

We count rising edges of REFCLK from the edge that enters the warm-up. The first step and every resample sample for 48 cycles, the later steps of a search for 16.

| Edge | Rising edge | Falling edge after it |
|---|---|---|
| 0 | CODE takes the trial code, BIAS_EN rises | |
| 8 | SAMPLE rises | |
| 8 + 48 (or 16) | SAMPLE falls | |
| +1 | BIAS_EN falls | DIV_EN rises |
| +1 | DIV_RST falls | RUN and CNT_EN rise |
| + WINDOW | | RUN, DIV_EN and CNT_EN fall |
| + 4 | the decision cycle begins | |
| + 1 | the count is taken, DIV_RST rises, and this is edge 0 of the next step | |

So the counter's reset is released half a cycle (8 ns) before CNT_EN rises, and the divider's own bias has a whole cycle (16 ns) before the count. At the end of the search, and of every resample, READY rises on the falling edge one and a half cycles after BIAS_EN falls.

## Reset

RESET_N clears the reset synchroniser and the clock gate's enable at once, so the gated clock stops, and the synchroniser's output puts the search in START with BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN low and DIV_RST high. A host that keeps the pulser in reset therefore draws only standby power. The previous reset state was WARMUP, which left the DAC and its mirrors on at code 32 for as long as RESET_N was held. By the currents in doc/notes/bias_dac.md that is several hundred microamperes, against a standby limit of 5 uW.

When RESET_N is released, the gate opens at the next low phase of REFCLK. The first two rising edges pass the synchroniser, and on the third the search leaves START and BIAS_EN rises. The rest of the search is as before, one cycle later than with the old reset state. The RTL test (tests/rtl/search_tb.sv) checks the third edge, the 8 ns lead of DIV_RST over CNT_EN, the warm-up and the sample lengths, and the reset test (tests/rtl/reset_tb.sv) checks every nanosecond that the five analog enables are low while RESET_N is held, on the RTL and on the routed cells (logic.reset_outputs_on, row logic_reset_off).

## Clock gate

REFCLK is gated at the pin by an AND of REFCLK and the enable. The enable is a flop on the falling edge of the gated clock that keeps the clock running while the search is busy or a request is in flight. A pending RESAMPLE or a released reset sets it asynchronously, but only while REFCLK is low, so the gate always opens between two high phases and the first gated pulse is a whole one (doc/notes/failure_resample_runt.md). The flop has both an asynchronous set and clear (sky130_fd_sc_hd__dfbbn_1). The clear gives it a known state at power-up, which the gate-level runs need (doc/notes/failure_enable_power_up.md).
