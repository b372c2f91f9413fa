# VBN_H settled too slowly from 0 V

With the plain diode driving the hold, VBN_H was still 0.65 % low after 768 ns at tt. There were two causes. First, IREF alone slews the 9.4 pF on VBN_H at about 2 V/us, which takes 400 ns to reach 0.8 V. Second, the standard-device transmission gate had about 7.6 kOhm at 0.93 V, as much as 1/gm of the diode. Moving the VBN gate to lvt devices brought the small-signal time constant down to about 72 ns. A start-up kick in bias_dac charges VBN from VDD until a unit-sized detector with an 8 uA load sees VBN within about 0.1 V of its final value. Together these give -0.004 % at tt and -0.02 % at ss_cold. A smaller VBN_H capacitor would also do it, at the cost of a larger tail-enable step.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
