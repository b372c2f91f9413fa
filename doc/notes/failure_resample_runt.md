# A late RESAMPLE clipped a short first pulse from the gated clock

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

## Fix

The request now sets the enable only while REFCLK is low: the flop's asynchronous set is the pending request (or the released reset) gated by the inverted REFCLK. A RESAMPLE edge in REFCLK's high phase waits for the falling edge, so the gate opens between two high phases and the first gclk pulse is a whole one. A released reset opens the gate the same way, and RESET_N itself now clears the enable, so the clock no longer runs in reset (doc/notes/search_sequence.md).

`signoff sim signoff/pulser.toml resample_phase --corner tt --samples 0` on the routed logic of commit 099d5e9 (its own `make flow`) passes all 128 phases. No clock pin and no gate input saw a pulse shorter than 2 ns at either corner. READY fell 1.5 to 1.6 ns (slow) or 0.48 to 0.52 ns (fast) after RESAMPLE, as before, and rose 970 to 988 ns after the request, one cycle later than before because READY now leaves a falling-edge flop. The run took 16.6 CPU-seconds for both corners, the product search at the start included.

REFCLK now reaches two cells instead of one. The wake-up logic is an OR whose other inputs hold its output steady in idle, so REFCLK charges only its gate capacitance, and that comes from the host's driver. The tree builder is kept off REFCLK (doc/notes/failure_refclk_tree.md). The standby bench gives the logic's switching share in standby (doc/notes/flow.md).

A RESAMPLE edge that comes a fraction of a nanosecond before REFCLK rises still gives a short pulse on the enable flop's set input. Icarus either sets the flop or not and checks no pulse width on that pin, so the sweep says nothing about it. On silicon such a pulse can leave the flop undecided for a moment, and if it settles high late in the high phase the first gclk pulse is clipped as before. The window is the flop's own resolution time, far narrower than the 0.75 ns of REFCLK's high phase that failed before, and it has not been simulated.
