* Gated CML ring oscillator core
.subckt osc_core OUTP OUTN TAPP TAPN DATA GATE GATEB TAIL_EN OUT_EN VBN_H VBP_H VDD VSS

* ring
X1 ring3p ring3n ring1p ring1n GATE GATEB TAIL_EN VBN_H VBP_H VDD VSS cml_stage
X2 ring1p ring1n ring2p ring2n VDD VSS TAIL_EN VBN_H VBP_H VDD VSS cml_stage
X3 ring2p ring2n ring3p ring3n VDD VSS TAIL_EN VBN_H VBP_H VDD VSS cml_stage

* output buffer
XOUT ring1p ring1n data_buf datab_buf xor_en OUTP OUTN VBN_H VDD VSS cml_xor

* output buffer enable
* The XOR tail follows GATEB through one inverter, so it turns on about 0.1 ns after GATE at ss_cold.
* On GATE itself it passed the forced stage 1 state to the output as a static step, up to 90% of the swing at ff_hot.
XPXOREN xor_en GATEB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 60 fF of XOR tail switch and wire
XNXOREN xor_en GATEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge only

* output short while OUT_EN is low
* The XOR keeps its data state during a calibration run and its outputs are shorted instead,
* so stage 1 sees the same quad bias as in a pulse and the counted frequency matches.
XSHORT OUTP OUT_EN OUTN VDD sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ residual under 10% of the pulse at ss_cold

* data buffers
XPDATAB datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the two buffers only
XNDATAB datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as XPDATAB
XPBUFA data_buf datab VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 50 fF of data switch gate
XNBUFA data_buf datab VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same ratio as XPBUFA
XPBUFB datab_buf DATA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as XPBUFA
XNBUFB datab_buf DATA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as XNBUFA

* tap buffer
XTAPLP TAPP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 0.4 V swing at 0.4 mA
XTAPLN TAPN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XTAPIP TAPN ring2p tappair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger, the 2 um lvt bin fails at ff
XTAPIN TAPP ring2n tappair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XTAPCP VSS ring2p VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gate load, evens stage delays with the XOR quad
XTAPCN VSS ring2n VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ same as XTAPCP
XTAPTS tappair TAIL_EN taptail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 0.1 V at 0.4 mA
XTAPTI taptail VBN_H VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ 20 bias units, 0.4 mA

* dummy buffer, same as the tap so stage 3 carries the stage 2 load
XDUMLP dump VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XDUMLN dumn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XDUMIP dumn ring3p dumpair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XDUMIN dump ring3n dumpair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XDUMCP VSS ring3p VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ same as XTAPCP
XDUMCN VSS ring3n VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ same as XTAPCP
XDUMTS dumpair TAIL_EN dumtail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XTAPTS
XDUMTI dumtail VBN_H VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ same as XTAPTI
XDUMKP VSS dump VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ gate load, stands in for the divider and wire on the tap
XDUMKN VSS dumn VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ same as XDUMKP

* wire
Cwire_TAPP TAPP VSS 20f $ wire estimate
Cwire_TAPN TAPN VSS 20f $ wire estimate
Cwire_VBN_H VBN_H VSS 15f $ wire estimate
Cwire_VBP_H VBP_H VSS 15f $ wire estimate
Cwire_xor_en xor_en VSS 5f $ wire estimate

.ends osc_core
