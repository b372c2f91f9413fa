* Pulse sequencer for the gated ring
.subckt pulse_seq ON RUN TAIL_EN TAIL_ENB GATE GATEB XOR_EN OUT_EN VDD VSS

* input inverters
XPONN on_n ON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ release edge of TAIL_EN and XOR_EN
XNONN on_n ON VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ start edge into about 110 fF, 24 um on ON in all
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

* settled: a light copy of the TAIL_EN gate, so the wait for the forced state starts from ON and RUN
* rather than from TAIL_EN's own edge; GATE then waits only for TAIL_EN and two gates after it
XPSET1 settled on_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ start edge, rises ahead of TAIL_EN
XPSET2 settled run_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring start in a count
XNSET1 settled on_n set_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge only
XNSET2 set_stack run_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge only

* gate
XPNAND1 gate_n TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ release edge, GATE falls with TAIL_EN
XPNAND2 gate_n settled VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not timed
XNNAND1 gate_n settled nand_stack VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 20 fF of GATE driver and wire
XNNAND2 nand_stack TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XNNAND1; TAIL_EN arrives after settled
XPGATE GATE gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 50 fF; at 8 um stage 1 starts ahead of the data path and the first half-cycle at ss_hot falls to 0.62 to 0.82 of the amplitude
XNGATE GATE gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge
* GATEB falls one inverter after GATE rises, so the stage 1 tail always has a path.
XPGATEB GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge only
XNGATEB GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 35 fF, stage 1 forcing switch

* XOR tail enable: a copy of the TAIL_EN gate. The XOR's tail turns on with the ring's and settles into
* the dump pair while the ring takes its forced state, and in a count it runs as in a pulse, so the ring
* sees the same load. Its release ends the output current, which sets stop.
XPXOREN1 XOR_EN on_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 60 fF; its tail has until GATE to settle, so L=0.18 for standby
XPXOREN2 XOR_EN run_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ XOR tail on in a count
XNXOREN1 XOR_EN on_n xor_stack VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ release edge, on the stop path
XNXOREN2 xor_stack run_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ static during a pulse

* output enable: ON alone, so the output stays quiet in a count, three gates after on_n like GATE.
* The data path in osc_core takes two more gates, which brings the quad on as stage 1 makes its first transition.
XPSON s_on on_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ON alone, about 15 fF
XNSON s_on on_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge, XOR_EN has ended the output current by then
XPOENB oen_n s_on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge only
XNOENA oen_n s_on VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ start edge, into the gate of the 48 um OUT_EN driver
XPOEN OUT_EN oen_n VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ the NAND inputs of osc_core and wire; L=0.18 as it is off in standby
XNOEN OUT_EN oen_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge

* wire
Cwire_TAIL_EN TAIL_EN VSS 15f $ wire estimate
Cwire_TAIL_ENB TAIL_ENB VSS 15f $ wire estimate
Cwire_GATE GATE VSS 10f $ wire estimate
Cwire_GATEB GATEB VSS 8f $ wire estimate
Cwire_XOR_EN XOR_EN VSS 5f $ wire estimate
Cwire_OUT_EN OUT_EN VSS 10f $ wire estimate

.ends pulse_seq
