# DAC offset from single tail units moved the whole range

With the offset built from four W=1 L=0.5 units mirrored from the one-unit VBX diode, the tuning bench's mismatch run at tt put code 0 between 2992 and 3329 MHz, against 2964 MHz nominal, and span_low_mc failed in sample 7 (3329 MHz against at most 3320). A W=1 L=0.5 unit at 20 uA varies by about 6%, and the offset sets the current of every code.

The offset, the copy to the DAC gate and the copy to VBX now come from a diode of four W=2 L=4 devices, 16 of them for the offset.

These figures come from `signoff sim signoff/pulser.toml tuning --corner tt` (eight mismatch samples, schematic).
