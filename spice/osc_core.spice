* Gated CML ring oscillator core
.subckt osc_core OUTP OUTN TAPP TAPN DATA GATE GATEB XOR_EN TAIL_EN OUT_EN VBN_H VBP_H VBX_H VDD VSS

* ring
X1 ring3p ring3n ring1p ring1n GATE GATEB TAIL_EN VBN_H VBP_H VDD VSS cml_stage
X2 ring1p ring1n ring2p ring2n VDD VSS TAIL_EN VBN_H VBP_H VDD VSS cml_stage
X3 ring2p ring2n ring3p ring3n VDD VSS TAIL_EN VBN_H VBP_H VDD VSS cml_stage

* output buffer
* The buffers sit on VBX_H, which does not follow the code, so the output swing stays put.
XOUT ring1p ring1n data_a data_b dump_en XOR_EN OUTP OUTN VBX_H VDD VSS cml_xor

* data steering: DATA and DATAB each ANDed with OUT_EN; the dump pair lets go as a data level rises
* OUT_EN rises just before GATE. The two gates after it bring the quad on as stage 1 makes its first transition,
* so little of stage 1's forced state reaches the output, and the XOR's tail has settled into the dump pair by then.
XPDATAB datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one NAND input
XNDATAB datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static during a pulse
XPNANDA1 data_an DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static during a pulse
XPNANDA2 data_an OUT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge, off the stop path since XOR_EN ends the tail current
XNNANDA1 data_an DATA nanda_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four stacks of 4 um into about 100 fF of buffer gate
XNNANDA2 nanda_mid OUT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ OUT_EN last in the stack, the later input
XPBUFA data_a data_an VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 130 fF of quad gate, dump enable gates and wire; L=0.18 as it is off in standby
XNBUFA data_a data_an VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ release edge
XPNANDB1 data_bn datab VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPNANDA1
XPNANDB2 data_bn OUT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPNANDA2
XNNANDB1 data_bn datab nandb_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XNNANDA1
XNNANDB2 nandb_mid OUT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XNNANDA2
XPBUFB data_b data_bn VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same as XPBUFA
XNBUFB data_b data_bn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ same as XNBUFA
* dump_en is the NOR of the data levels: the dump pair turns off as the quad turns on, so the XOR's tail
* keeps its drain voltage, and it never floats, since the tail pulls its sources down as it turns on.
XPDUMPA dump_mid data_a VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ release edge only, XOR_EN has ended the tail current by then
XPDUMPB dump_en data_b dump_mid VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XPDUMPA
XNDUMPA dump_en data_a VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ about 80 fF of dump pair gate, falls about 40 ps after data_a at ss_cold
XNDUMPB dump_en data_b VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XNDUMPA

* tap buffer
XTAPLP TAPP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 0.4 V swing at 0.4 mA
XTAPLN TAPN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XTAPIP TAPN ring2p tappair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger, the 2 um lvt bin fails at ff
XTAPIN TAPP ring2n tappair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XTAPCP VSS ring2p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=27.74 $ gate load, brings ring2 near ring1 with its XOR pair
XTAPCN VSS ring2n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=27.74 $ same as XTAPCP
XTAPTS tappair TAIL_EN taptail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 0.1 V at 0.4 mA
XTAPTI taptail VBX_H VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four VBX fingers, 0.4 mA

* dummy buffer, same as the tap so stage 3 carries the stage 2 load
XDUMLP dump VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XDUMLN dumn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XTAPLP
XDUMIP dumn ring3p dumpair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XDUMIN dump ring3n dumpair VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XTAPIP
XDUMCP VSS ring3p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=27.74 $ same as XTAPCP
XDUMCN VSS ring3n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=27.74 $ same as XTAPCP
XDUMTS dumpair TAIL_EN dumtail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XTAPTS
XDUMTI dumtail VBX_H VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XTAPTI
XDUMKP VSS dump VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ gate load, stands in for the divider and wire on the tap
XDUMKN VSS dumn VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ same as XDUMKP

.ends osc_core
