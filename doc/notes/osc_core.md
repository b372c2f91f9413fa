# Oscillator core

The core is a three-stage CML ring (`cml_stage`) with an output XOR (`cml_xor`) on stage 1, a tap buffer on stage 2 and a dummy buffer on stage 3. Each stage has PMOS loads (11 fingers of W=3 L=0.15) on the held bias VBP_H, an lvt input pair, and a forcing pair that holds OUTP low while GATE is low. Only stage 1 is gated, so the ring always starts from the same state. The ring tails (60 units) sit on VBN_H, and both VBN_H and VBP_H follow the code (doc/notes/bias_dac.md). The load saturates below its tail current, so the on side of each stage is pulled well down and the ring swings about 1.3 V differential.

The XOR, the tap buffer and the dummy buffer sit on VBX_H, which does not follow the code, so the output swing stays put over the tuning range. The XOR (3.2 mA, PMOS loads of W=24 L=0.18 with grounded gates, about 270 ohm) carries the ring on its upper quad and DATA on the lower switches. A third pair on the ring, the dump pair, has its own loads and a 150 fF MIM capacitor on each drain. While OUT_EN is low (a count) the tail current flows through the dump pair, so the ring still sees one conducting pair with a swinging drain, and the outputs sit at VDD with no differential signal. XOR_EN turns the tail on one inverter after GATEB, just before stage 1's first transition. While OUT_EN is high, DATA and its complement, each ANDed with OUT_EN, pick the quad's half.

The tap and dummy buffers are 0.4 mA pairs with gate pads (W=30 nfets), which keep the three stage delays within 1.5% of each other (56.5, 55.9 and 55.7 ps at tt, code 32). The dummy outputs carry gate loads in place of the divider and wire on the tap.

| Port | Direction | Level | Driven by |
|---|---|---|---|
| OUTP, OUTN | out | CML, about 1.3 Vpp differential into 100 fF per side | to the pulse driver |
| TAPP, TAPN | out | CML, 0.3 to 0.5 V single-ended below VDD | to the divide-by-two |
| DATA | in | CMOS, static during a pulse | digital |
| GATE, GATEB, XOR_EN, TAIL_EN, OUT_EN | in | CMOS | pulse_seq |
| VBN_H, VBP_H | in | held ring bias, about 0.9 V and 0.5 to 1.0 V | bias_hold |
| VBX_H | in | held buffer bias, about 0.9 V | bias_hold |

## Results

From `python3 sweeps/code_sweep.py CORNER`, run by `make sweeps` (schematic with 12 fF of estimated wiring on each ring node, bias live from the DAC, a pulse from the ON edge and then a count on RUN), over codes 0, 1, 31, 32, 62 and 63:

| Corner | Code 0 (MHz) | Code 63 (MHz) | Output at code 0 / 63 (Vpp) | Count against pulse (%) |
|---|---|---|---|---|
| tt | 2841 | 3856 | 1.54 / 1.34 | -0.59 to -0.08 |
| ss_cold | 2959 | 4104 | 1.82 / 1.40 | +0.42 to +0.60 |
| ss_hot | 3070 | 4351 | 1.38 / 0.95 | +0.15 to +0.84 |
| ff_cold | 2979 | 3822 | 1.27 / 1.21 | -0.35 to -0.14 |
| ff_hot | 3017 | 3966 | 1.24 / 1.14 | -0.48 to -0.07 |

The count against pulse column is the frequency while RUN alone holds the tails on, as in a search, against the frequency in a pulse. It enters the search error directly, since the search counts in the first mode and the pulse runs in the second. The old short switch gave -0.36 to -0.65% in an exploration deck of the same kind.

The first layout of the core was far slower than the schematic (doc/notes/failure_ring_wiring.md), and the drawn core is described in doc/notes/osc_core_layout.md.

All figures in this note come from schematic simulations of this repository's SPICE netlists; none comes from a layout or the model.
