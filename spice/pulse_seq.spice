* Pulse sequencer for the gated ring
.subckt pulse_seq ON RUN TAIL_EN TAIL_ENB GATE GATEB XOR_EN OUT_EN VDD VSS

* input inverters
XPONN on_n ON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ release edge of TAIL_EN and OUT_EN
XNONN on_n ON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ start edge into about 95 fF, 16 um on ON in all
XPRUNN run_n RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ window close, follows RUN's fall
XNRUNN run_n RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring start in a count, against the counter's window

* tail enable
XPTEN1 TAIL_EN on_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 160 fF of tail switch gates and wire
* XPTEN2 is off in standby, and at ff_hot a single L=0.18 pfet leaks about 200 times less than an L=0.15 one.
* It gives up about 17% of its drive, which delays only the ring start in a count, and its drain area is as before.
XPTEN2 TAIL_EN run_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ a late ring start in a count is lost from the count
XNTEN1 TAIL_EN on_n tail_stack VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ release edge, late input next to the output
XNTEN2 tail_stack run_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ static during a pulse, wide for low series resistance
XPTENB TAIL_ENB TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 80 fF of cancelling capacitors and wire, one finger since 2 um fingers are 35% weak at ff
XNTENB TAIL_ENB TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falls about 75 ps behind TAIL_EN at ss_cold

* settling delay
XPSETTLING settling TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge only
XNSETTLING settling TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start edge, small against the 160 fF on TAIL_EN
XPSETTLED settled settling VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ start edge
XNSETTLED settled settling VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge only

* gate
XPNAND1 gate_n TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ release edge, GATE falls with TAIL_EN
XPNAND2 gate_n settled VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not timed
XNNAND1 gate_n settled nand_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ late input next to the output
XNNAND2 nand_stack TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XNNAND1
XPGATE GATE gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 50 fF, GATE 0.23 ns after ON at ss_cold
XNGATE GATE gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge
* GATEB falls one inverter after GATE rises, so the stage 1 tail always has a path.
XPGATEB GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge only
XNGATEB GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 55 fF, stage 1 forcing switch and the XOR enable inverter

* output buffer enable
* The XOR tail follows GATEB through one inverter, so it turns on after GATE. On GATE itself it passed the
* forced stage 1 state to the output as a static step, up to 90% of the swing at ff_hot.
XPXOREN XOR_EN GATEB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 60 fF of XOR tail switch and wire
XNXOREN XOR_EN GATEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge only

* output enable
XPOEN OUT_EN on_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 25 fF of steering gates, rises before the XOR tail
XNOEN OUT_EN on_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XPOEN

* wire
Cwire_TAIL_EN TAIL_EN VSS 15f $ wire estimate
Cwire_TAIL_ENB TAIL_ENB VSS 15f $ wire estimate
Cwire_GATE GATE VSS 10f $ wire estimate
Cwire_GATEB GATEB VSS 8f $ wire estimate
Cwire_XOR_EN XOR_EN VSS 5f $ wire estimate
Cwire_OUT_EN OUT_EN VSS 10f $ wire estimate

.ends pulse_seq
