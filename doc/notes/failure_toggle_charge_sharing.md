# Toggle stage lost its state above 2 GHz

In the first counter stage the master read the slave storage node directly through its pass gate. When the master opened, its node shared charge with the slave node, which only a minimum clocked keeper was holding. The slave node sagged to mid-supply and the stage missed edges above 2 GHz at tt. The master now reads a dedicated inverter copy (`qm`), and the fast stages use lvt NMOS. The first stage now toggles at 4 GHz at tt and at 2.9 GHz at ss_cold.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
