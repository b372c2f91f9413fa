# Gate-level search never started with an unknown gate enable

The first cut of the new clock gate stopped the clock in reset through the enable flop's data input: while RESET_N was low, the enable was cleared on the next falling edge of the gated clock. Only a pending request or a released reset set it, and only while REFCLK was low. `make flow` built it, but the gate-level run that finds the standby state (benches/standby_state.sv on the routed cells) timed out after 100 us without a search.

At power-up the enable is unknown, so the gated clock is unknown too, and an unknown clock edge leaves a kit flop unknown in Icarus. RESET_N was released while REFCLK was high, and the reset synchroniser's flops went unknown with their clock. The wake-up term that should have set the enable depends on the synchroniser's output, so the enable stayed unknown for good. Silicon would have settled, but every gate-level check (the reset test on the routed cells, the standby state, the RESAMPLE sweep) runs from an unknown power-up state, and none of them could pass.

RESET_N now clears the enable asynchronously as well, so the clock stops at once in reset and the enable is known before the first edge. The slang front end reads a flop with both a set and a clear as one asynchronous load, which the flow's flop mapping cannot place on a kit cell (synthesis stopped in `check -assert` with an unmapped `$_ALDFF_NP_`). scripts/flow/async_load.tcl splits it into a set and a reset before synthesis, and the flop is now a sky130_fd_sc_hd__dfbbn_1. scripts/standby_ic.py knows its storage nodes.
