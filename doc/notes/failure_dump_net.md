# Dump enable shorted to the dummy buffer output

When the dump pair went into the XOR, its enable in osc_core was named dump, which is also the dummy buffer's positive output. The two were one net, so the dump switch's gate swung 0.39 to 0.80 V during a pulse instead of sitting at VSS. The simulation ran, and the fault was found only when the net was drawn in the layout and LVS matched it.

The enable is now dump_en. We also read new net names against the existing ones in a block before using them.

The swing figure comes from the tt schematic run of benches/osc_core_swing.sp.
