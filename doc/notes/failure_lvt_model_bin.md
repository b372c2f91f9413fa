# lvt NMOS model bin fails at ff

An nfet_01v8_lvt with w=4 nf=2 (2 um fingers) stops ngspice at the ff corner with "Fatal: Pclm = -0.0755 is not positive" during parameter checking. The run then aborts without a result. Other geometries we use (1.5, 3 and 4 um fingers, and single fingers of 0.42 to 7 um) pass at every corner. We avoid 2 um lvt fingers in a multi-finger device and check every new lvt geometry at ff_hot before using it.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
