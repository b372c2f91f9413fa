# Lost counts at ring start-up

At ss_hot and code 63, the divider bench counted 69 where the ring's period gives 72.3. The division itself was correct, but the first divided edge came about 2 ns after the ring started.

With the ring stopped, the clock is balanced and the latches free-run at a small amplitude. When the ring starts, the latches have to pull in, and the first long half-cycle of the ring gives a long pulse on the slave output. That pulse moved the baseline of both AC-coupled sense stages, which recovered with a time constant of about 1.5 ns. The tails also sat near Vds,sat at ss_hot, so the slave swing at 5.4 GHz was only 0.13 V.

We widened the latch tails from 4 to 5 times the reference and shortened the self-bias resistors to about 19 kOhm. The count error at ss_hot and code 63 is now 0.11, and a tap-like drive at 5.4 GHz loses 1.4 counts, mostly from the pull-in. The margin is thin, and ff_hot at code 0 now reads 1.59 because DIV_OUT rests high when CNT_EN opens.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
