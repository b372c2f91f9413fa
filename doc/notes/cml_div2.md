# cml_div2

The divider is a CML master-slave divide-by-two with its own bias and a CMOS output. The tap buffer swings INP/INN from VDD down to about VDD - 0.4 V. That common mode is too high for a three-high latch stack at 1.7 V, so two lvt source followers (about 120 uA each) move the clock down by about 0.7 V before it reaches the clock pairs. The followers also keep the load on each pin to a few fF. Each latch has 1.9 kOhm poly loads, an lvt data pair, an lvt latch pair twice the width of the data pair, a wide lvt clock pair and a tail of about 4 times the reference. The peak differential swing at the slave output is 0.17 V (ss_cold, 4.8 GHz) to 0.3 V.

The bias is local. A 22 kOhm resistor feeds a diode NMOS through a PMOS switch on DIV_EN, so the divider never loads the ring's held bias. With DIV_EN low, the bias line is pulled to VSS and only leakage flows.

The CMOS conversion is AC-coupled. slave_p drives a 32 fF MIM capacitor into an lvt inverter that is self-biased at its trip point by a 37 kOhm feedback resistor. A second identical stage, an inverter with the same ratio, a 2:1 inverter, a NAND with DIV_EN and an output inverter follow. slave_n carries an identical first stage as a dummy, so both latch outputs see the same load. With DIV_EN low, the feedback switches open, the sense inputs are parked at VSS and a header turns off the supply of the lvt inverters. Without the header the lvt PMOS leaked 640 nA at ff_hot. DIV_OUT is low while disabled.

| Port | Direction | Expects |
| --- | --- | --- |
| INP, INN | in | tap buffer, about 1 kOhm per side, high at VDD, low near VDD - 0.4 V |
| DIV_EN | in | CMOS from the logic, high runs the divider |
| DIV_OUT | out | full-swing CMOS at half the ring frequency, to static_div CLK |
| VDD, VSS | supply | 1.7 to 1.9 V |

DIV_EN must rise at least 12 ns before CNT_EN opens (one 62.5 MHz cycle is enough). The bias and the self-biased inverters settle in about 6 ns at ss_cold, and every count in the table was taken with the 12 ns lead.

## Results

Testbench: cml_div2 driving static_div, INP/INN from antiphase sines with the levels above through 1 kOhm per side, DIV_EN up at 0.5 ns, DIV_RST low at 8 ns, CNT_EN open from 12 to 32 ns. A pass means the count is within one of f x 20 ns / 2. The current is the average supply current of both blocks while counting.

| Corner | Passing inputs (GHz) | Failing | Current at 2.4 / 5.5 GHz |
| --- | --- | --- | --- |
| tt | 1.5, 2.0, 2.4, 5.5, 7.0, 8.0 | 1.0 | 1.16 / 1.57 mA |
| ss_cold | 1.5, 2.0, 2.4, 4.8, 5.5 | 6.0, 7.0 | 0.89 / 1.24 mA |
| ss_hot | 2.0, 2.4, 4.8 | none tested | 0.98 mA / 1.28 mA at 4.8 |
| ff_cold | 2.0, 2.4, 5.5, 7.0, 8.0 | none tested | 1.40 / 1.84 mA |
| ff_hot | 1.5, 2.0, 2.4, 5.5, 7.0, 8.0 | none tested | 1.46 / 1.91 mA |

At 1.0 GHz the count doubles. The latches still divide correctly there, but the slave output has steps at every clock edge and the AC-coupled sense stage turns them into extra edges. The lower limit therefore lies between 1.0 and 1.5 GHz at tt, well below the 2.4 GHz requirement. Leakage with DIV_EN low at ff_hot is 0.8 nA (1.5 nW), from a DC operating point with INP at VDD and INN at VDD - 0.4 V. cml_div2 alone, loaded with 3 fF, draws 1.20 mA at tt and 5.5 GHz and 0.87 mA at ss_cold and 4.8 GHz. Its DIV_OUT duty cycle there is 51% and 54%. Each 36 ns chain run takes 25 to 33 s of CPU time, and each 20 ns run of the divider alone takes about 9 s.
