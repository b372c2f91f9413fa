* Pulse sequencer for the gated ring
.subckt pulse_seq ON RUN TAIL_EN TAIL_ENB GATE GATEB OUT_EN VDD VSS

* tail enable, ON or RUN
XPNOR1 nor_mid ON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series pair, drives XPTEN in about 30 ps
XPNOR2 run_or RUN nor_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XPNOR1
XNNOR1 run_or ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single device per input
XNNOR2 run_or RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNNOR1
XPTEN TAIL_EN run_or VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 140 fF of tail switch gates and wire
XNTEN TAIL_EN run_or VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 um fingers, the 1.5 um and 3 um bins fail
XPTENB TAIL_ENB TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 80 fF of cancelling capacitors and wire
XNTENB TAIL_ENB TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half of the PMOS

* start delay, about two ring stage delays
XPDLY1 delay1 TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
XNDLY1 delay1 TAIL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the PMOS
XPDLY2 delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
XNDLY2 delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the PMOS

* gate, rises late and falls with TAIL_EN
XPNAND1 gate_n TAIL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the two gate inverters
XPNAND2 gate_n delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPNAND1
XNNAND1 gate_n TAIL_EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ series pair, twice the single NMOS
XNNAND2 nand_mid delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as XNNAND1
XPGATE GATE gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 85 fF, stage 1 switch and XOR tail switch
XNGATE GATE gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half of the PMOS
* GATEB falls one inverter after GATE rises, so the stage 1 tail always has a path.
XPGATEB1 gateb_mid gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives XPGATEB2 only
XNGATEB1 gateb_mid gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the PMOS
XPGATEB2 GATEB gateb_mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF, stage 1 forcing switch
XNGATEB2 GATEB gateb_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the PMOS

* output enable
XPOEN1 on_n ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout of six into XPOEN2
XNOEN1 on_n ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half of the PMOS
XPOEN2 OUT_EN on_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 350 fF, mostly the output short switch
XNOEN2 OUT_EN on_n VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of the PMOS

* wire
Cwire_TAIL_EN TAIL_EN VSS 15f $ wire estimate
Cwire_TAIL_ENB TAIL_ENB VSS 15f $ wire estimate
Cwire_GATE GATE VSS 10f $ wire estimate
Cwire_GATEB GATEB VSS 8f $ wire estimate
Cwire_OUT_EN OUT_EN VSS 10f $ wire estimate

.ends pulse_seq
