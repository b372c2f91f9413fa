# A late RESAMPLE clips a short first pulse from the gated clock

The clock gate's enable flop is set asynchronously by a pending request, so the gate opens at once when RESAMPLE rises. If that happens while REFCLK is high, gclk rises in the middle of the high phase and falls with REFCLK, and its first pulse is only what is left of the high phase. The RTL accepts this, since every flop but the first request synchroniser holds its state in idle. The RESAMPLE phase sweep holds every flop's clock to its Liberty minimum pulse width, because a flop clocked below that minimum is not characterised to hold its state either, so the row resample_phase fails.

The sweep (`signoff sim signoff/pulser.toml resample_phase --corner tt --samples 0`, on the routed logic that `make flow` built from commit 9aea07d) stepped RESAMPLE by 0.25 ns across a REFCLK period at both corners. Five of the 128 cases fail:

| Corner | RESAMPLE after the REFCLK rising edge (ns) | gclk pulse at the gate (ns) | Shortest pulse at a flop (ns) | Liberty minimum (ns) |
|---|---|---|---|---|
| slow | 6.00 | 0.846 | 0.963 high, above every flop's minimum | 0.880 at the gate |
| slow | 6.25 | 0.507 | 0.627 high | 0.805 (dfstp_1) |
| slow | 6.50 | 0.346 | 0.466 high, 0.468 low at the enable flop | 0.805, 0.548 |
| slow | 6.75 | 0.007 | none reached a flop | 0.880 at the gate |
| fast | 7.50 | 0.142 | none reached a flop | 0.150 at the gate |

The gate is judged on the ideal AND of its two inputs, against the largest minimum of the flops it clocks, because Icarus drops a pulse shorter than a cell's delay that a real clock tree would pass on in part. Every resample was still served in the simulation. READY fell 1.6 ns (slow) or 0.5 ns (fast) after RESAMPLE, SAMPLE was high for 48 cycles, READY rose again about 960 ns after the request and the code stayed at 30. Icarus has no metastability, so this says nothing about the flops that saw a short pulse.

The fix has not been made, because it changes the RTL. The request should set the enable only while REFCLK is low (its set input taken from the request and the inverted REFCLK), so that the gate always opens between two high phases and the first gclk pulse is a whole one. The reset can open the gate in the same way, since it lasts many REFCLK cycles.
