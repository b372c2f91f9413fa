# False operating point in the divider's sense stages

At ff_hot the whole-circuit search ended at code 63, because DIV_OUT never toggled during any window and every count read 1. The divider bench at the same corner counted correctly.

The cause was the operating point. With DIV_EN low, the sense supply, the sense outputs and the feedback resistor nodes form an island held only by leakage. The kit's res_xhigh_po has a voltage-dependent body expression, and in the whole-circuit deck ngspice settled that island at about 15 V on sense_out and -36 V on the resistor's internal nodes. The coupling capacitors started the transient charged to these voltages, and the converter never recovered. The smaller bench happened to find a sane solution.

We replaced the three feedback resistors with res_high_po (0.35 um by 18 um, about 19 kOhm). The operating point is now sane, and the whole-circuit search at ff_hot ends at code 25 with an error of 1.74 %.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
