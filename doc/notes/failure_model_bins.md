# Broken model bins

Some device geometries stop the simulation or give wrong currents with the combined models. An nfet_01v8_lvt with w=4 nf=2 fails the BSIM4 parameter check at ff (Pclm negative), and w=6 nf=2 runs but gives 25% to 40% too little current at tt and ff. An nfet_01v8 with w=6 nf=4 fails at every corner, and w=6 nf=2 fails at ff. The sweep at ff_cold aborted on every point before we noticed.

We now run every geometry used in our files through an operating point at tt, ss and ff and at 0, 27 and 70 C before a sweep, and we compare the current per um with neighbouring widths. The tap and dummy pairs use one 4 um finger, and the inverters use 4 um NMOS fingers.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
