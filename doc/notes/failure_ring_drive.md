# Ring too weak for the output XOR

With 0.4 mA per stage the ring reached 4.2 GHz at tt only with a 0.43 Vpp differential swing, and the XOR gave 0.35 Vpp instead of at least 0.8 Vpp. The quad devices must be 16 to 20 um wide to switch 3.2 mA, and with these widths they make up most of the capacitance on each ring node. A narrower quad has too little gain at the ring swing (0.93 at DC for w=16).

We raised every stage tail to 60 bias units (1.2 mA), widened the loads and the pair to match, and used lvt pairs for headroom. At tt the XOR then gives 0.93 Vpp at 4.2 GHz. The cost is about 2.4 mA more than the 5.5 mA target.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
