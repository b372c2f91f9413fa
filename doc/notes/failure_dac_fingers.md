# DAC bits as multi-finger devices

To cut the device count, each DAC bit was first drawn as one nfet with 3 x 2^k fingers of 1 um (L=8). An operating-point check at tt showed the fingered devices do not scale: a 12-finger device carried 29.2 uA where twelve single fingers carry 25.3 uA, 15% more, while a 3-finger device matched three single ones. We did not trace which model term causes it. Bits with different finger counts would have had a systematic error of up to 15% between them, far above the half-LSB a monotonic DAC allows. Narrower fingers (0.5 um) with nf above one also stopped the simulation with a negative Pclm in one model bin.

The fix is one small sink device (W=1 L=2.5, about 0.8 uA) repeated for every LSB of every bit, the offset and the gate diode. A repeated W=3 L=8 sink was considered first, but by its gate area it would have put about 29 pF on dac_gate, which 20 uA can't charge within a 768 ns sample, so the device was shrunk to 2.5 um2 at about the same W/L.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
