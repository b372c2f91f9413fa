# Logic flow

The search logic (rtl/search.sv and rtl/pulser_logic.sv, top pulser_logic) is taken from RTL to a routed sky130hd block by the kit's stock OpenROAD flow under $FLOW_HOME. `make flow` runs scripts/flow.sh into build/flow, which starts the flow's Makefile with scripts/flow/config.mk and every time begins again from synthesis. It then writes the routed block as SPICE for the standby bench, every cell included, and finds the block's idle state with a gate-level run of the same netlist. The flow bench times the routed block with OpenSTA and checks that every output comes from a flop, and the resample_phase bench runs the product search and sweeps RESAMPLE across a REFCLK period on it.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis | the flow's own, SYNTH_HDL_FRONTEND = slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | the kit's full-adder cells are slow at the slow corner and doubled the router's pin-access time |
| CORNERS | slow fast | placement, tree and repair see both ends |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the nearest kit view outside 1.7 V and 70 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the nearest kit view outside 1.9 V and 0 C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold keeps a margin after routing |
| SYNTH_CANONICALIZE_TCL | scripts/flow/async_load.tcl | splits the gate enable's asynchronous load into a set and a reset, which the flop mapping can place on dfbbn_1 (doc/notes/failure_enable_power_up.md) |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_1 | buffer_ports picks clkdlybuf4s15_1 by default, which leaks 1.8 times as much |
| CTS_ARGS | -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load | the default tree had nine clkbuf_16 and six dummy loads for 94 flops at 62.5 MHz |
| PRE_CTS_TCL | scripts/flow/clock_tree.tcl | makes the inverter after the clock gate a clkinvlp_2 before the flow copies it beside every flop, and builds the tree on the gated clock alone, so no buffer sits on REFCLK (doc/notes/failure_refclk_tree.md) |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | 30% and 0.5 took longer to route |
| OR_SEED | 1 | the flow's only seed |
| NUM_CORES | 2 | |

Everything else is the platform's default. Yosys's abc hangs with a long TMPDIR or a dumb terminal, so the script sets TMPDIR=/tmp and a terminal type.

## Constraints

scripts/flow/constraints.sdc is read by the flow and, unchanged, by both benches. Its comments give each reason in full.

| Item | Constraint |
|---|---|
| REFCLK | 16 ns (62.5 MHz) |
| gclk | a -combinational generated clock on the output of the clock gate, found as the only load of clk_en and inverted when synthesis makes the gate a NAND |
| Gate enable | the enable's arc through the gate is disabled, since the enable flop is clocked by the gate's own output and closes a loop there; a data check from the gate's REFCLK pin to its enable pin (setup at the next rising edge, hold at the falling edge) replaces the gating check that OpenSTA then no longer infers; the set from REFCLK's low phase is timed as recovery against the flop's clock |
| RESAMPLE | a clock of its own on the request toggle; crossings to and from REFCLK and gclk are bounded to 8 ns with -ignore_clock_latency, and hold is not checked |
| RESET_N, Q[6:0] | asynchronous, bounded to 8 ns from the pin, no hold check |
| WINDOW, TARGET | input delay 4.8 ns (30%) against REFCLK, no hold check, since they change only while the pulser is idle or in reset |
| Outputs | output delay 4.8 ns (30%) and 0 against REFCLK; RUN, DIV_EN, CNT_EN and READY leave on the falling edge and have 3.2 ns |
| Drive and load | buf_2 at every input, 10 fF at every output |
| Derate | 0.95 early and 1.05 late at both corners |

The generated clock cannot sit on the cell after the gate, because the flow's clock-inverter repair replaces that cell, and a clock defined on it crashed the tree builder.

## Results

`make flow` on the sources of commit 099d5e9 took 221 CPU-seconds (208.3 s user, 12.3 s system) and 152 s on two cores. The timing below is from `signoff sim signoff/pulser.toml flow --corner tt --samples 0` on that build (3.5 CPU-seconds), one corner loaded at a time with the flow's parasitics and the 5% derate.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 0.671 | 2.313 |
| Worst hold slack (ns) | 0.269 | 0.151 |
| Outputs not from a flop | 0 | |
| Route violations | 0 | |

The setup limit is RUN at the slow corner, which leaves on the falling edge and must settle 4.8 ns before the next rising edge. It was 0.966 ns before. The clock now reaches the flops 1.3 to 1.7 ns after REFCLK at the slow corner, through the slower clkinvlp_2, where the saved report of 9aea07d (tests/cases/flow_sta_slow.log) shows 0.9 to 1.0 ns. The hold limit is the removal check of the search's flops against rst_sync_n. check_setup finds no unclocked flop, unconstrained endpoint or loop. The detailed router ended with 0 violations after four iterations (317, 131, 102, 0), and no net breaks the antenna rule.

| Block | Value |
|---|---|
| Cells | 893, and 220 taps |
| Of those | 98 flops, 591 logic gates, 45 inverters, 88 clock inverters (87 clkinvlp_2), 9 clkbuf_4, 62 repair and port buffers, no delay cell |
| Cell area | 7725 um2 with taps |
| Wire | 15140 um, 5807 vias |

The build of 9aea07d had 901 cells, 94 flops, 97 inv_1 after the gate, nine clkbuf_16 with six dummy loads, 44 clkdlybuf4s15_1 port buffers and 8 hold cells.

## Flopped outputs

pulsemeas/flow.py reads the routed netlist (6_final.v) and follows every output bit back through buffers, inverters and delay cells, at most eight of them, to the cell that drives it. An output counts when that cell is not a flop's Q or Q_N, or when the output is tied or left undriven. The build of 9aea07d had four such outputs (BIAS_EN, SAMPLE, DIV_RST and READY, each from a decode of the state), and the present build has none. doc/notes/search_sequence.md gives the edge each output moves on.

## Standby on the routed cells

The standby bench simulates every cell of the routed netlist, converted by scripts/netlist_spice.py against the kit's cell netlists; fill and tap cells have no transistors and add nothing. The idle state comes from a gate-level Icarus run of the same netlist (benches/standby_state.sv), which holds code 30 after its search. The held bias starts where a sample at ff_hot leaves it: the pulse bench at ff_hot and code 30 (`signoff sim signoff/pulser.toml pulse --corner ff_hot --samples 0 --at code=30`, rerun from its own deck with VBX_H saved) held VBN_H at 0.9445 V, VBP_H at 0.8925 V and VBX_H at 0.8647 V, unchanged to 0.1 mV over the 1 us hold. The bench started VBP_H at 0.98 V before.

One transient covers both cases. The logic idles with REFCLK running from 0 to 200 ns, then RESET_N is asserted and held. The analog blocks and the logic have supplies of their own, and the logic's leakage is its mean power between REFCLK edges (two high and two low phases), so the rest of its mean power is what REFCLK's edges cost.

| Figure (ff_hot, routed cells of 099d5e9) | uW |
|---|---|
| Idle, in all (standby.power_uw) | 4.403 |
| Analog blocks (analog_uw) | 4.324 |
| Logic (logic_uw) | 0.079 |
| of which leakage (logic_leak_uw) | 0.070 |
| of which REFCLK's edges (clock_uw) | 0.009 (below 0.001 once the bench adds REFCLK's routed wire, CI run of e10dcd8) |
| RESET_N held low, in all (reset_power_uw) | 4.440 |

The run (`signoff sim signoff/pulser.toml standby --corner ff_hot --samples 0`) took 736 CPU-seconds (728.0 s user, 7.8 s system) for both cases, against 805 for the idle case alone before. In reset the DAC, the sample switches and the ring stayed off (BIAS_EN and SAMPLE below 0.1 uV), READY fell and the gated clock stopped. The power is 0.04 uW above the idle power, with CODE at 32 in place of 30.

The logic is 2% of the standby power, and REFCLK's own edges cost 9 nW, so a cheaper logic cannot bring the total to 4.0 uW. The cells leak about 70 nW at ff_hot in SPICE, about a hundredth of what the ff_100C_1v95 Liberty gives at 100 C. The analog blocks take the rest. An exploration deck outside the sign-off (the same blocks, inputs and held bias at ff_hot and code 30, each block on a supply of its own, averaged from 100 to 196 ns) put pulse_seq at 2.59 uW, osc_core at 1.19 uW, bias_dac at 0.56 uW and the other blocks at 0.02 uW, 4.35 uW in all against the bench's 4.32. It must run in ngspice's hsa compatibility mode, as the sign-off does; without it the same deck read 4.8 uW. pulse_seq's share is the leakage of its wide standard-threshold drivers, which are off in standby (48 um of PMOS on TAIL_EN alone).

The leakage settings in scripts/flow/config.mk were chosen before the bench had separate supplies, from the Liberty estimate, and they cut the estimate of the cells other than flops from 5.69 to 4.32 uW. In SPICE the whole logic reads 0.079 uW, which the bench could not tell apart before.

## Routed search and RESAMPLE phase

The resample_phase bench writes the routed netlist and an SDF from OpenSTA at each corner and annotates it in Icarus (benches/resample_phase.sv). It first runs the product's search, WINDOW 125 and TARGET 3494, against a stand-in for the analog side: a ring of 2900 + 21 x CODE MHz that runs while RUN is high, a /2 that toggles with it while DIV_EN is high, and a 7-bit ripple counter with 0.1 ns per stage that counts the /2's rising edges while CNT_EN is high and is cleared while DIV_RST is high. The stand-in's counts are 3488 at code 28 and 3509 at code 29, so the search must keep code 28, with READY high, RANGE_ERR low and no unknown output (resample_phase.search_failures, row routed_search). Both corners kept code 28 on commit 099d5e9.

The bench then steps RESAMPLE by 0.25 ns across a REFCLK period, each time from the idle state with the clock gate closed. Every flop's clock pulses are held to the Liberty minimum pulse width at that pin's slew, the ideal AND of the gate's two inputs to the largest of those minimums, and every resample must drop READY within 3.2 ns, sample for 48 cycles, raise READY within 70 cycles and keep the code. All 128 cases pass since the gate opens only while REFCLK is low (doc/notes/failure_resample_runt.md). Both corners, the searches included, take 16.6 CPU-seconds.
