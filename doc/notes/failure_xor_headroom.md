# Output XOR short of drain voltage at ss_hot

To take load off the ring, the output XOR was turned round: the ring now drives its lower pair and the CMOS data levels drive the quad above it. Ring1 swings down from VDD, and the quad's gates sit at the rail, so the lower pair's drains sit one quad Vgs below VDD while its sources sit one lower-pair Vgs below the ring's high level. With an lvt lower pair of W=30 and a W=20 quad, the conducting device had almost no drain voltage, and at ss_hot code 63 the output reached only 0.77 Vpp at 4.1 GHz on the extracted core, against 0.8 Vpp. The ring swings least at ss_hot (about 0.75 Vpp differential at code 63), so the XOR switched only part of its tail there.

We tried the obvious sizes first, on the extracted netlist with fingers added or removed: a wider lower pair (W=40, 0.72 Vpp), a narrower one (W=20, 0.40 Vpp), more tail current (5 mA, 0.69 Vpp), and wider or narrower loads (0.76 and 0.65 Vpp). A wider quad helped (W=40, 0.84 Vpp). Source followers in front of the lower pair were tried on the schematic and dropped, because at ss_hot they shifted ring1 down by 0.8 V and left the tail no room.

The fix is a regular-threshold lower pair. Its higher Vgs puts its sources lower, so its drains sit about 0.15 V above them. With it the swing at ss_hot code 63 rose to 0.87 Vpp at 4.1 GHz. The quad and dump pair are W=30 lvt, the tail is 4 mA, and the loads stay at W=24 L=0.18.

These figures come from `python3 sweeps/code_sweep.py ss_hot --extracted 63` on copies of the extracted core with devices added or removed, and from schematic copies of cml_xor, not from a sign-off run.
