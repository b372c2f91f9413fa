# Oscillator core

The core is a three-stage CML ring (`cml_stage`) with an output XOR (`cml_xor`) on stage 1, a tap buffer on stage 2 and a dummy buffer on stage 3. Each stage has PMOS loads (ten fingers of W=3 L=0.15) on the held bias VBP_H, an lvt input pair, and a small forcing pair (W=3) that holds OUTP low while GATE is low. Only stage 1 is gated, so the ring always starts from the same state. The ring tails (twelve W=5 L=0.5 fingers) sit on VBN_H, and both VBN_H and VBP_H follow the code (doc/notes/bias_dac.md). The load saturates at 0.63 of its tail current, so the on side of each stage is pulled well down and the ring swings about 1.3 V differential at tt.

The XOR, the tap buffer and the dummy buffer sit on VBX_H, which does not follow the code, so the output swing stays put over the tuning range. The XOR takes ring1 on one regular-threshold lower pair (W=30), which is the only load it puts on the ring. Above it, the quad (W=30 lvt) is driven by DATA and its complement, each ANDed with OUT_EN, and picks the straight or the crossed connection to the outputs. A third pair on the same level, the dump pair, takes the lower pair's current while OUT_EN is low (a count), into loads of its own with a 150 fF MIM capacitor on each drain, so the lower pair's drains move as they do in a pulse and the outputs sit at VDD. The tail is 4 mA and the loads are W=24 L=0.18 PMOS with grounded gates, about 270 ohm. The lower pair is regular-threshold because ring1 peaks near VDD while the quad's gates sit at the rail; with an lvt pair its drains had almost no voltage across them (failure_xor_headroom.md). XOR_EN turns the tail on one inverter after GATEB, just before stage 1's first transition.

The tap and dummy buffers are 0.4 mA pairs with gate pads (W=16 nfets) on ring2 and ring3, which bring those nodes close to ring1's load. The dummy outputs carry gate loads in place of the divider and wire on the tap. The core has no wire estimates; every bench runs on its extraction (doc/notes/osc_core_layout.md).

| Port | Direction | Level | Driven by |
|---|---|---|---|
| OUTP, OUTN | out | CML, 1.3 to 1.9 Vpp differential into 100 fF per side | to the pulse driver |
| TAPP, TAPN | out | CML, 0.3 to 0.5 V single-ended below VDD | to the divide-by-two |
| DATA | in | CMOS, static during a pulse | digital |
| GATE, GATEB, XOR_EN, TAIL_EN, OUT_EN | in | CMOS | pulse_seq |
| VBN_H, VBP_H | in | held ring bias, about 0.9 V and 0.5 to 1.0 V | bias_hold |
| VBX_H | in | held buffer bias, about 0.9 V | bias_hold |

## Results

From `python3 sweeps/code_sweep.py CORNER --extracted`, run by `make sweeps` (the extracted core from `signoff extract signoff/osc_core.toml osc_core`, the other blocks on their schematics, bias live from the DAC, a pulse from the ON edge and then a count on RUN), over codes 0, 1, 31, 32, 62 and 63:

| Corner | Code 0 (MHz) | Code 63 (MHz) | Output at code 0 / 63 (Vpp) | Count against pulse (%) |
|---|---|---|---|---|
| tt | 2745 | 3778 | 1.85 / 1.53 | -0.79 to -0.69 |
| ss_cold | 2757 | 3892 | 1.94 / 1.47 | -1.47 to -1.06 |
| ss_hot | 2864 | 4265 | 1.64 / 0.99 | -1.14 to -0.66 |
| ff_cold | 2956 | 3847 | 1.65 / 1.47 | -0.23 to -0.15 |
| ff_hot | 3017 | 3998 | 1.48 / 1.29 | -0.30 to -0.25 |

The count against pulse column is the frequency while RUN alone holds the tails on, as in a search, against the frequency in a pulse 20 ns earlier. In this deck the bias is live, and a second pulse in place of the count gave the same shift (1.15% slower at ss_cold code 0 in a schematic copy), so most of it is the live bias recovering from the first pulse rather than a difference between the two modes. The system bench, which counts and pulses on held bias as the product does, gives the error that matters.

All figures in this note come from the extracted core with the other blocks on their schematics; none comes from the model.
