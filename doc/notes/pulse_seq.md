# Pulse sequencer

The sequencer turns ON and RUN into the enables of the oscillator core. TAIL_EN is ON or RUN (NOR and a 12/8 um inverter) and switches every tail on at once. TAIL_ENB is its complement and drives the cancelling capacitors on the held VBN. GATE is TAIL_EN AND a copy delayed by two minimum inverters, so it rises after the tails and the forced ring state have settled, and it falls one gate after TAIL_EN. GATEB comes from the same NAND through two inverters, so it falls one inverter after GATE rises and the stage 1 tail always has a path. OUT_EN is ON through two inverters. The last one is 24/12 um because it drives the 180 um output short switch in the core.

| Port | Direction | Load | Function |
|---|---|---|---|
| ON, RUN | in | about 15 fF each | from the digital controller |
| TAIL_EN | out | about 140 fF with wire | ON or RUN |
| TAIL_ENB | out | about 80 fF with wire | complement of TAIL_EN |
| GATE, GATEB | out | about 85 fF and 30 fF | delayed enable of stage 1 and the XOR tail |
| OUT_EN | out | about 350 fF | ON, buffered |

Each output net carries a Cwire capacitor of 8 to 15 fF. The delays below come from the pulse testbench described in osc_core.md, measured between 50% points.

| Corner | ON to TAIL_EN (ps) | TAIL_EN to GATE (ps) |
|---|---|---|
| tt | 136 | 210 |
| ss_cold | 160 | 277 |
| ff_cold | 113 | 171 |

The GATE delay is about five ring stage delays, longer than the two we first aimed for. We kept it because stage 3 needs about 150 ps at tt to settle into the forced state after the tails turn on. A shorter chain would save up to 100 ps of start-up time.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
