# Held VBP_H against VDD still pushed 55 %/V at ss_hot

VBP_H used to be held on capacitors to VSS, so a 50 mV VDD step after the sample moved a pulse by about 25%. Moving the five hold capacitors to VDD fixed most of that. The pushing bench then gave 3.9 %/V at tt and 19.4 %/V at ss_cold, but 55.2 %/V at ss_hot, against the project's own row of 30 %/V. The worse direction there is the step down (+2.75% for -50 mV).

The cause is the ring, not the hold. With the loads' Vgs held, the tails still sit with their drains about 0.3 V above VSS (0.28 V at ss_hot), where their current rises with the drain voltage, and the drains follow VDD. More tail current means more swing and a slower ring. The fast corners push the other way (+0.34% for +50 mV at ff_cold), which we have not traced. We first tried the plain choice, with the 100 fF wire estimate of VBP_H on VDD too. That made it worse (34.1 %/V at ss_cold, 15.3 %/V at tt), because the 2% of VBP_H that the wire held to VSS had been offsetting part of the tail's effect.

The fix is to hold a chosen share of VBP_H to VSS, so that the loads gain Vgs as VDD rises. A 10.5 x 10.5 um MIM capacitor (0.23 pF) from VBP_H to VSS, with the wire estimate, makes the share about 7%. The pushing is then 19.4 to 24.5 %/V at every corner. Because the wire estimate was part of that share, the capacitor later grew to 0.33 pF and the wire moved over a VDD plane, which gives 17.0 to 24.0 %/V. The four-finger DAC then put ss_hot at 31.0 %/V in the CI run of 5539b0d, and the share is now 0.38 pF (8%), with 20.3 to 27.2 %/V (doc/notes/supply.md). The share can't suit every corner at once. ss_hot would need about 10%, while tt and ff_cold would need 1 to 2.5%. A ring whose tails had more drain headroom would push less, which is a change to cml_stage.

The other benches have an ideal supply, so the share shows there only through the larger node. It lowers the VBP_H wake-up kick by about 5%, and with it the frequency at code 63 by 0.1%. We ran these again with the share capacitor:

| Run | Figures | Before |
| --- | --- | --- |
| tuning, tt | code 63 3809.3 MHz, code 0 2768.8 MHz, steps 0.398 to 0.647%, model 0.131% | 3813, 2772 MHz, 0.41 to 0.64%, 0.17% |
| system, ss_cold | error 1.89% (code 43), leaked hold shift 0.068%, swing 1.57 Vpp | 2.00%, 0.052% |
| pulse, tt, ss_cold, ff_hot | start, stop, swing, correlation and energy within 0.01 ns, 0.01 ns, 0.02 Vpp, 0.001 and 0.02 pJ | |

Each is `signoff sim signoff/pulser.toml BENCH --corner CORNER --samples 0` on the extracted core. The mismatch rows were not run again, and span_high_mc (3692 MHz against 3670 MHz in the CI run) will lose about the same 0.1%.
