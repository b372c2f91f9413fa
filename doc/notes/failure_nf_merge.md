# Merging extracted fingers into nf devices changed the currents

Magic writes the drawn core as one device per finger, 444 transistors in all, and every pulser bench simulates each of them. The first merge joined the parallel fingers of each device into one instance with nf set to the finger count, the total width and the summed junction areas. At tt the tuning bench then read 0.25% to 0.8% higher at every code, and the smallest step fell from 0.41% to 0.31%.

The cause is the kit's model, not the merge. Four separate 2 um nfet_01v8_lvt fingers at Vgs = Vds = 1.0 V carry 1.074 mA, and one w=8 nf=4 device with the same junctions carries 1.157 mA, 7.8% more (21% more at Vgs = 0.4 V). doc/notes/failure_model_bins.md and doc/notes/failure_lvt_model_bin.md already list nf geometries whose bins fail or give wrong currents, and 2 um lvt fingers with nf above 1 stop ngspice at ff.

The fix is m instead of nf. One instance with m=4 carries exactly the current of the four fingers (1.07376 mA both), because each copy keeps the drawn finger width and so the drawn model bin. mult is set to the same count, since the kit divides each device's mismatch by the square root of l, w and mult, and the merged copies share one draw.

A second try gave every copy the mean of its fingers' junction areas and perimeters, and the tuning bench read 0.34% to 0.85% low. BSIM4 takes the gate width off each finger's perimeter and clamps at zero, so a finger that Magic drew with no perimeter and one with a long one do not average. Now only fingers with the same junctions (after turning round the ones drawn the other way) are merged, 444 transistors into 120 devices. The pulse bench at tt then gives the same figures as the per-finger netlist to the sixth digit at code 63. scripts/merge_fingers.py writes the merged netlist from Magic's, and tests/test_merge_fingers.py checks it.

All figures in this note come from simulations of the extracted core or of single-device decks at tt; none comes from the model.
