# bias_dac

The 20 uA reference enters at IREF and flows into one unit nfet (W=1 L=0.5) whose gate and drain are VBN, so every ring tail that is a whole number of this unit mirrors it. A second unit copies the 20 uA into a 1:1 PMOS mirror, which feeds the DAC gate diode (dac_gate), 25 LSB sinks in parallel. Every sink in the DAC is the same nfet (W=1 L=2.5, about 0.8 uA), repeated: 25 in the gate diode, 54 in the offset and 2^k in bit k. The sinks of one bit share a steering pair that sends their current into VBP when the code bit is high and to VDD when it is low, so the sinks stay in saturation. VBP is the gate and drain of the load replica, one pfet W=3 L=0.15, which is one finger of a ring load.

Repeating one device keeps the ratios free of layout effects and gives every copy its own mismatch draw. A first version with one multi-finger device per bit read 15% high on a 12-finger device against 12 single ones, so it was dropped (doc/notes/failure_dac_fingers.md).

When BIAS_EN is low, the lvt nfet in series with IREF opens, VBN and dac_gate are pulled to VSS and every current stops. The source feeding IREF then floats up to VDD and carries only leakage. A start-up kick (XMkick) pulls VBN up from VDD until a unit-sized detector sees VBN within about 0.1 V of its final value, because IREF alone charges the 8 pF on VBN_H at only 2.5 V/us.

| Port | Direction | Level |
| --- | --- | --- |
| IREF | in | 20 uA sunk from the reference mirror, pin sits at 0.93 V (tt) to 1.04 V (ss_cold) |
| BIAS_EN, CODE0..CODE5 | in | CMOS from the logic, CODE0 is the LSB |
| VBP, VBN | out | to bias_hold |
| VDD, VSS | supply | 1.7 to 1.9 V |

The figures below are from an operating-point run at tt (schematic, an exploration deck outside the repository with the IREF mirror of benches/bench_lib.spice), reading the replica's drain current.

| Code | 0 | 1 | 2 | 31 | 32 | 62 | 63 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| I_dac (uA) | 41.14 | 41.90 | 42.65 | 64.48 | 65.23 | 87.66 | 88.41 |

The LSB is 0.75 uA and the offset 54.6 LSB, so the first step is 1.8% in current. The frequency steps that result are given by the tuning bench. The midscale step (31 to 32) is 0.75 uA, as the others. Mismatch has not been run on the DAC alone; the tuning bench's mismatch rows carry it.
