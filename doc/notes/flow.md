# Logic flow

The search logic (rtl/search.sv and rtl/pulser_logic.sv, top pulser_logic) is taken from RTL to a routed sky130hd block by the kit's stock OpenROAD flow under $FLOW_HOME. `make flow` runs scripts/flow.sh into build/flow, which starts the flow's Makefile with scripts/flow/config.mk and every time begins again from synthesis. It then writes the routed block as SPICE for the standby bench, every cell included, and finds the block's idle state with a gate-level run of the same netlist. The flow bench times the routed block with OpenSTA, and the resample_phase bench sweeps RESAMPLE across a REFCLK period on it.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis | the flow's own, SYNTH_HDL_FRONTEND = slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | the kit's full-adder cells are slow at the slow corner and doubled the router's pin-access time |
| CORNERS | slow fast | placement, tree and repair see both ends |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the nearest kit view outside 1.7 V and 70 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the nearest kit view outside 1.9 V and 0 C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold keeps a margin after routing |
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
| Gate enable | the enable's arc through the gate is disabled, since the enable flop is clocked by the gate's own output and closes a loop there; a data check from the gate's REFCLK pin to its enable pin (setup at the next rising edge, hold at the falling edge) replaces the gating check that OpenSTA then no longer infers |
| RESAMPLE | a clock of its own on the request toggle; crossings to and from REFCLK and gclk are bounded to 8 ns with -ignore_clock_latency, and hold is not checked |
| RESET_N, Q[6:0] | asynchronous, bounded to 8 ns from the pin, no hold check |
| WINDOW, TARGET | input delay 4.8 ns (30%) late and 0 early against REFCLK |
| Outputs | output delay 4.8 ns (30%) and 0 against REFCLK; RUN, DIV_EN and CNT_EN leave on the falling edge and have 3.2 ns |
| Drive and load | buf_2 at every input, 10 fF at every output |
| Derate | 0.95 early and 1.05 late at both corners |

The generated clock cannot sit on the cell after the gate, because the flow's clock-inverter repair replaces that cell, and a clock defined on it crashed the tree builder.

## Results

`make flow` on the sources of commit 9aea07d (clean tree, 2026-12-22) took 244 CPU-seconds (230.8 s user, 13.1 s system) and 169 s on two cores. Pin access is found twice, before global routing and again by the detailed router, at about 55 CPU-seconds each; the detailed router's iterations take another 75. The timing below is from `signoff sim signoff/pulser.toml flow --corner tt --samples 0` on that build (3.5 CPU-seconds), one corner loaded at a time with the flow's parasitics and the 5% derate.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 0.966 | 2.395 |
| Worst hold slack (ns) | 0.307 | 0.137 |

The setup limit is RUN and CNT_EN at the slow corner, which leave on the falling edge and must settle 4.8 ns before the next rising edge. The hold limit is the removal check of the search's flops against rst_sync_n at the fast corner. check_setup finds no unclocked flop, unconstrained endpoint or loop. The detailed router ended with 0 violations after five iterations (301, 145, 136, 1, 0), and no net breaks the antenna rule.

| Block | Value |
|---|---|
| Die | 130.9 x 130.9 um (17145 um2), core 16058 um2 |
| Cells | 901, and 216 taps |
| Of those | 94 flops, 637 logic gates and inverters, 97 clock inverters, 10 clock buffers, 63 repair buffers |
| Cell area | 7985 um2 with taps (49.7% of the core) |
| Fill | 1466 fill cells, none with transistors |
| Wire | 14627 um, 5890 vias |

The 97 clock inverters come from the flow's repair, which puts a copy of the inverter after the gate beside each flop. The Yosys mapping that the standby bench used before had 614 cells and 5590 um2.

## Standby on the routed cells

The standby bench now simulates every cell of the routed netlist, converted by scripts/netlist_spice.py against the kit's cell netlists; fill and tap cells have no transistors and add nothing. The idle state comes from a gate-level Icarus run of the same netlist (benches/standby_state.sv), which found code 29 after the search as the mapping did. At ff_hot the bench read 4.37 uW on the mapping and 4.40 uW on the routed cells, against 5 uW. It took 331 CPU-seconds before and 805 after (`signoff sim signoff/pulser.toml standby --corner ff_hot --samples 0`, on the mapping and on the build above). The routed block has 8532 transistors against 6253, and its operating point alone took about 600 of the 805 CPU-seconds (judged from when the run wrote its log). Starting every net of the block from the gate-level run as well, by .ic or by .nodeset in a copy of the run deck, did not help: both runs had used 1076 CPU-seconds when they were stopped.

## RESAMPLE phase

The resample_phase bench writes the routed netlist and an SDF from OpenSTA at each corner, annotates it in Icarus, and steps RESAMPLE by 0.25 ns across a REFCLK period, each time from the idle state with the clock gate closed. Every flop's clock pulses are held to the Liberty minimum pulse width at that pin's slew, the ideal AND of the gate's two inputs to the largest of those minimums, and every resample must drop READY within 3.2 ns, sample for 48 cycles, raise READY within 70 cycles and keep the code. Both corners take 17 CPU-seconds together. Five of the 128 cases fail, where RESAMPLE arrives late in REFCLK's high phase and the gate clips a short first pulse (doc/notes/failure_resample_runt.md).
