# Short samples in the search left the held bias low

Every sample used to last 48 REFCLK cycles, which made the whole-circuit bench run 6.4 us of search. The plan gives 48 cycles to the first sample and 16 to the later ones, since a search step starts from a bias held a few codes away. With 16 cycles the system bench at ss_cold kept code 40, but the pulse after the search and the pulse after the 48-cycle resample from leaked hold differed by 1.01% (leaked_hold_shift, limit 0.5%). At tt the difference was 0.30%.

The cause is the DAC, not the hold. BIAS_EN and SAMPLE rose together, and the DAC's output nodes start from VSS after being off during the count. When the switches closed, the hold capacitors shared charge with those nodes and VBN_H dipped by about 90 mV. It then recovered with a time constant of about 70 ns, set by the slow start of the DAC's long reference devices. After 16 cycles VBN_H was still 4.1 mV low at ss_cold, and VBP_H 1.7 mV high, which is about 1% of frequency.

The fix is a warm-up. The search now raises BIAS_EN 8 cycles before SAMPLE, so the DAC has settled when the switches close. A deck with bias_dac and bias_hold alone (a 48-cycle sample at code 40, a 9-cycle gap, then a sample at code 41, compared with a 48-cycle sample at code 41) gave these errors on VBN_H after the short sample:

| Warm-up (ns) | Sample (cycles) | ss_cold (mV) | tt (mV) |
|---|---|---|---|
| 0 | 16 | -4.07 | -1.21 |
| 64 | 16 | -0.77 | -0.15 |
| 96 | 16 | -0.32 | -0.05 |
| 128 | 16 | -0.12 | -0.02 |
| 128 | 8 | -3.11 | -1.20 |
| 192 | 8 | -0.45 | -0.15 |

VBP_H and VBX_H errors were smaller in each case. A 48-cycle sample holds the same bias with or without the warm-up, within 1 uV at both corners, so the pulse, divider and tuning benches, which sample for 48 cycles with BIAS_EN and SAMPLE together, still hold the bias that a resample gives.

The rows that cover it are leaked_hold_shift and system on the whole circuit at every corner, and the RTL test checks the warm-up and the sample lengths.
