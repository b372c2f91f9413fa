# READY unknown in the whole-circuit run

In the first whole-circuit run at tt the search finished and the code was right, but the pulse that should follow READY never came. Printing the event nodes showed READY as unknown from the start. The bench held RESET_N low from time zero, so the flops with an asynchronous reset and no running clock, the RESAMPLE request toggle among them, never saw a falling edge in Icarus and stayed unknown, and READY is gated by that request. Silicon resets on the level, so this is a simulation artefact, but it hid the pulse.

The system bench now starts RESET_N high and pulls it low at 2 ns, so every asynchronous reset sees an edge. The gate-level run that sets the standby state does the same. The ON pulse is now made in the bench from READY with XSPICE delays, so the logic that runs in the bench is the product RTL alone.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.

The logic bench met the same fault in its first run on a stand-in for the model: its stimulus file held RESET_N low from time zero, and READY went unknown in the first case. Its stimulus now starts RESET_N high, and every case pulls it low, as the search bench on the model does.
