# A larger LSB reached the crossings but cut the swing at ss_hot

At slow devices, 1.9 V and 0 C, code 63 reached only 3581 MHz on held bias (crossing bench, extracted core), short of the 3670 MHz of the specification's span and of the 3780 MHz target. Code 0 had room, 3128 MHz at worst against the 3220 MHz target, so we raised the LSB and left the offset alone. With 11 gate-diode sinks in place of 14 (an LSB of 0.909 uA for each replica finger) code 63 reached 3844 MHz there and every crossing met the target, but the pulse bench's swing at ss_hot code 63 fell from 0.94 to 0.71 Vpp against the 0.8 Vpp of the swing row. The larger code-63 current runs the ring's tails out of headroom at 1.7 V and 70 C.

We then tried 24 and 25 sinks on two mirror copies:

| LSB a finger (uA) | Code 63, slow devices, 1.9 V, 0 C (MHz) | Swing, ss_hot code 63 (Vpp) |
| --- | --- | --- |
| 0.714 (before) | 3581 | 0.94 |
| 0.8 (kept) | 3697 | 0.84 |
| 0.833 | 3741 | 0.81 |
| 0.909 | 3844 | 0.71 |

The target of 3780 MHz would need about 0.86 uA and leave the swing near 0.77 Vpp. The two figures depend only on the current at code 63, so no LSB or offset meets both (crossings.md). We kept 0.8 uA, which meets the specification at the crossings (3697 MHz against 3670) with the swing 5% above its row.

These figures come from `signoff sim signoff/pulser.toml crossing` and `signoff sim signoff/pulser.toml pulse` at the named corners and supplies, on the extracted core.
