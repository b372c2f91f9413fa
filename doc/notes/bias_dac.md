# bias_dac

The 20 uA reference enters at IREF and flows into one unit nfet (W=1 L=0.5) whose gate and drain are VBN, so every ring tail that is a whole number of this unit mirrors it. A second unit copies the 20 uA into a 1:1 PMOS mirror, which feeds a diode of 80 DAC cells (dac_gate). Each DAC cell is an nfet sink (W=0.5 L=4, 0.25 uA nominal) followed by two steering switches. The cell sends its current to VBP when its code bit is high and to VDD when it is low, so the sinks stay in saturation and the total current drawn is the same for every code. The offset is 25 quads of cells (100 cells) wired always on, and bit k is 2^k cells. VBP is the gate and drain of the load replica, four pfet W=2 L=0.5 diodes. The offset count, the bit cells and the replica are plain repeated instances, so all three can be changed by adding or removing lines.

When BIAS_EN is low, the lvt nfet in series with IREF opens, VBN and dac_gate are pulled to VSS and every current stops. The source feeding IREF then floats up to VDD and carries only leakage. A start-up kick (XMkick) pulls VBN up from VDD until a unit-sized detector sees VBN within about 0.1 V of its final value. This is needed because IREF alone charges the 9 pF on VBN_H at only 2 V/us.

| Port | Direction | Level |
| --- | --- | --- |
| IREF | in | 20 uA sunk from the reference mirror, pin sits at 0.93 V (tt) to 1.04 V (ss_cold) |
| BIAS_EN, CODE0..CODE5 | in | CMOS from the controller, CODE0 is the LSB |
| VBP, VBN | out | to bias_hold |
| VDD, VSS | supply | 1.8 V |

The figures below come from a DC sweep over all 64 codes. In that testbench an ideal 20 uA flows into a pfet diode (W=16 L=1) on its own supply, a copy of that pfet drives IREF, and the DAC current is the summed drain current of the four replica devices.

| Corner | I_dac code 0 | I_dac code 63 | LSB | Step, min/max (LSB) | Relative step, max/min | VBN | VBP, code 0 to 63 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.64 uA | 38.36 uA | 233.6 nA | 0.9966 / 1.0034 | 0.99 % / 0.61 % | 0.925 V | 0.658 to 0.597 V |
| ss_cold | 22.29 uA | 36.15 uA | 219.9 nA | 0.9958 / 1.0040 | 0.99 % / 0.61 % | 0.958 V | 0.504 to 0.446 V |
| ff_cold | 24.27 uA | 39.39 uA | 240.0 nA | 0.9968 / 1.0035 | 0.99 % / 0.61 % | 0.897 V | 0.737 to 0.679 V |

The DAC is monotonic at all three corners. The scale is 6.6 % below the 0.25 uA plan at tt, mainly because the copy nfet runs at 0.55 V drain instead of the diode's 0.93 V. Everything scales together, so the offset-to-LSB ratio stays at 100. Note that the figures are nominal. The cell's Vt mismatch (3.4 mV/sqrt(W L)) gives about 3 % sigma per cell, or roughly 0.25 LSB sigma at the code 31 to 32 step.

With bias_hold attached, VDD draws 104.4 uA at tt with BIAS_EN high (including 19.8 uA through the testbench mirror and 7.7 uA in the kick detector). With BIAS_EN low at ff_hot (1.9 V, 70 C) it draws 2.6 nA, or 4.9 nW, of which 0.34 nA flows through the testbench mirror. Each 64-code sweep takes 8 to 13 s of CPU time.
