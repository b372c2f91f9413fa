# static_div

The counter is a NAND clock gate followed by seven ripple toggle stages. The NAND (CLK, CNT_EN) produces `clock_b`, which falls on every rising CLK edge while CNT_EN is high and stays high while it is low, so the counter never sees a rising edge with the gate closed. Each stage is a static master-slave flip-flop with transmission gates and clocked keepers. It builds its own `clk` from its input with one inverter, toggles on the falling edge of that input and so on the rising edge of the gated clock. Stage k+1 takes Q(k) as its input, so Qk toggles on each falling edge of Q(k-1) and the count goes up.

The master reads a private inverter copy of the slave value (`qm`) rather than the slave storage node. The output buffer and its 12 fF load therefore stay out of the toggle loop. Stages 0 and 1 use lvt NMOS and regular PMOS at L = 0.18 um for speed. Stages 2 to 6 run at 1.4 GHz or less and use PMOS at L = 0.25 um, because regular PMOS at L = 0.15 um leaks about 27 nA/um at ff_hot.

DIV_RST clears every stage asynchronously. A PMOS sets the slave node high (Q = 0) and an NMOS stack clears the master while `clk` is high, so the first counted edge gives Q0 = 1 whatever state the clock is in. Every Q pin carries a 10 fF wire estimate inside the block.

| Port | Direction | Expects |
| --- | --- | --- |
| CLK | in | DIV_OUT of cml_div2, full swing, up to 2.75 GHz |
| CNT_EN | in | CMOS from the logic, high opens the gate |
| DIV_RST | in | CMOS from the logic, active high, asynchronous |
| Q0 to Q6 | out | count, LSB first, each to one buf_1 input |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Results

Testbench: static_div alone, CLK from an ideal pulse with 50 ps edges through 100 Ohm, 2 fF on each Q, DIV_RST released at 1.5 ns, CNT_EN open for 20 ns, count read 3.5 ns after the gate closes. A count one above the number of source edges happens when CNT_EN rises while CLK is high, which is allowed.

| Corner | CLK | Count / edges | Result |
| --- | --- | --- | --- |
| tt | 3.3 GHz | 66 / 66 | pass |
| tt | 4.0 GHz | 80 / 80 | pass |
| ss_cold | 2.9 GHz | 58 / 58 | pass |
| ss_cold | 3.3 GHz | 44 / 66 | fail |
| ss_hot | 2.9 GHz, 3.3 GHz | 58 / 58, 66 / 66 | pass |
| ff_cold | 3.3 GHz | 67 / 66 | pass |
| ff_hot | 3.3 GHz | 67 / 66 | pass |

The margin at ss_cold is thin: 2.9 GHz passes and 3.3 GHz fails. The count was held for 200 ns with CLK stopped at ff_hot, and it did not change. Leakage at ff_hot with CLK, CNT_EN and DIV_RST low is 6.9 nA (13 nW at 1.9 V), from a DC operating point of both dividers together. Each 24 ns counter run takes 11 to 13 s of CPU time, and the 200 ns hold run takes 39 s.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
