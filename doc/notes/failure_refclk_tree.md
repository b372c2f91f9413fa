# Clock tree on REFCLK and hold cells after the leakage settings

The new clock gate reads REFCLK in two cells, the gate itself and the logic that sets the enable while REFCLK is low. In the first flow run with the leakage settings (clkbuf_4 tree without dummy loads, clkinvlp_2 after the gate, buf_1 port buffers), the tree builder treated REFCLK as a clock net with two loads and put three clkbuf_4 on it. Those buffers would toggle at 62.5 MHz in standby, which is what gating at the pin is meant to avoid.

The same run had 52 dlygate4sd3_1 hold cells where the flow before had 8. The port buffers had been clkdlybuf4s15_1 delay cells, which buffer_ports picks by default, and in buf_1 form they no longer covered the hold check of WINDOW and TARGET against the gated clock's latency. The slow clkinvlp_2 copies also added skew between flops.

The fix has two parts. scripts/flow/clock_tree.tcl now passes the gated clock's net to the tree builder with -clk_nets, so REFCLK is left alone and goes straight from the pin to the two cells. WINDOW and TARGET change only while the pulser is idle or in reset, so constraints.sdc no longer checks their hold. The next run had no hold or delay cell at all and no buffer on REFCLK.

By the kit's ff_100C_1v95 Liberty leakage (an estimate, not a simulation), the cells other than flops leaked 5.69 uW in the routed block before, 4.89 uW in the first run, and 4.32 uW after the fix.
