# cml_div2

The divider is a CML master-slave divide-by-two with its own bias and a CMOS output. The tap buffer swings INP/INN from VDD down to about VDD - 0.4 V. That common mode is too high for a three-high latch stack at 1.7 V, so two lvt source followers (about 120 uA each) move the clock down by about 0.7 V before it reaches the clock pairs. The followers also keep the load on each pin to a few fF. Each latch has 1.9 kOhm poly loads, an lvt data pair, an lvt latch pair twice the width of the data pair, a wide lvt clock pair and a tail of 5 times the reference. The tails were widened from 4 times because at ss_hot they sit near Vds,sat and the slave swing fell to 0.13 V at 5.4 GHz. The peak differential slave swing with a tap-like drive is now 0.2 V at ss_hot and 5.4 GHz and 0.28 V at ff_hot and 6.15 GHz.

The bias is local. A 22 kOhm resistor feeds a diode NMOS through a PMOS switch on DIV_EN, so the divider never loads the ring's held bias. With DIV_EN low, the bias line is pulled to VSS and only leakage flows.

The CMOS conversion is AC-coupled. slave_p drives a 32 fF MIM capacitor into an lvt inverter that is self-biased at its trip point by a 19 kOhm res_high_po feedback resistor (time constant about 0.8 ns). A second identical stage, an inverter with the same ratio, a 2:1 inverter, a NAND with DIV_EN and an output inverter follow. slave_n carries an identical first stage as a dummy, so both latch outputs see the same load. With DIV_EN low, the feedback switches open, the sense inputs are parked at VSS and a header turns off the supply of the lvt inverters. Without the header the lvt PMOS leaked 640 nA at ff_hot. DIV_OUT is low while disabled.

| Port | Direction | Expects |
| --- | --- | --- |
| INP, INN | in | tap buffer, about 1 kOhm per side, high at VDD, low near VDD - 0.4 V |
| DIV_EN | in | CMOS from the logic, high runs the divider |
| DIV_OUT | out | full-swing CMOS at half the ring frequency, to static_div CLK |
| VDD, VSS | supply | 1.7 to 1.9 V |

DIV_EN must rise at least 12 ns before CNT_EN opens (one 62.5 MHz cycle is enough). The bias and the self-biased inverters settle in about 6 ns at ss_cold. In the search, DIV_EN leads the ring by 32 ns.

With DIV_EN high and the ring stopped, both tap pins sit at VDD, so the clock is balanced and the latches free-run. The CMOS stages turn that into full-swing edges, so DIV_OUT toggles rail to rail before the ring starts (about 50 rising edges in the REFCLK cycle before RUN at tt). When the ring starts, the divider has to pull in, and the AC-coupled stages have to recentre on the larger swing. This costs about 1 ns of counting at ss_hot, which is why the feedback resistors are short. Because the divider free-runs, the edge it is on when CNT_EN opens depends on when DIV_EN rose, and static_div may count one edge more or less. The count error therefore depends on that phase, and a bench with fixed timing sees one phase only. With the search's own timing at tt and code 0 (DIV_EN one cycle ahead of RUN, DIV_RST released 8 ns before it, a 32 ns window, the extracted core and static_div, runs outside CI), moving DIV_EN in 50 ps steps gave 2.14, 1.13, 1.13, 2.14 and 2.14 counts, so the 1.5-count row fails at some phases. In a 2 us window one edge is 0.03% of the count.

The feedback resistors must stay res_high_po. The kit's res_xhigh_po body is a voltage-dependent expression, and with the sense supply floating (DIV_EN low) ngspice found an operating point of 15 V on sense_out and -36 V on the resistor nodes in the whole-circuit bench at ff_hot. Its temperature coefficient is also lost in ngspice.

## Results

The divider bench (`signoff sim signoff/pulser.toml divider --corner C`) runs the real ring on held bias into cml_div2 and static_div and compares the count of a 32 ns window with the ring's own period. The limit is 1.5 counts.

| Corner | Code 0 ring / count error | Code 63 ring / count error |
| --- | --- | --- |
| tt | 2180 MHz / 1.12 | 4385 MHz / 0.85 |
| ss_cold | 1652 MHz / 0.43 | 3931 MHz / 0.90 |
| ss_hot | 1718 MHz / 0.51 | 4507 MHz / 0.11 |
| ff_cold | 3057 MHz / 1.08 | 4566 MHz / 0.95 |
| ff_hot | 2900 MHz / 1.59 (fails) | 5130 MHz / 0.92 |

The whole-circuit bench (`signoff sim build/dbg/pulser_dbg.toml system --corner C`) ends at code 43 with an error of 0.85 % at tt and at code 25 with 1.74 % at ff_hot.

A tap-like drive (PMOS loads as in osc_core, a steered current set for the real tap swing, the window opening as the tone starts) checks the 1.2 times margin. It counts 85 against 86.4 at ss_hot and 5.4 GHz, 83 against 83.2 at tt and 5.2 GHz, and 99 against 98.4 at ff_hot and 6.15 GHz. Most of the loss at ss_hot is the pull-in at the start. cml_div2 draws 0.96 mA at ss_hot and 4.5 GHz and 1.78 mA at ff_hot and 6.15 GHz (about 6 % more than with 4 times tails). Leakage with DIV_EN low at ff_hot is 0.7 nA.

At ff_hot and code 0, the count is 1.6 above the period. About one count comes from the free-running divider's phase when CNT_EN opens, and the rest from a short extra pulse while the latches pull in. At 1.0 GHz the count doubles (steps on the slave output at every clock edge pass the AC coupling), so the lower limit lies between 1.0 and 1.4 GHz. Each divider bench run takes 8 to 16 s of CPU time per code, and each whole-circuit run about 2.3 min.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
