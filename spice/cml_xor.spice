* CML output XOR
.subckt cml_xor INP INN DATA DATAB DUMP TAIL_EN OUTP OUTN VBN VDD VSS

* loads
XLP OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ about 270 ohm, L=0.18 for the swing at 4.3 GHz ss_hot
XLN OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP

* quad on the data levels
XAP OUTN DATA left VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ wide, so the lower pair keeps some drain voltage under it
XAN OUTP DATA right VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ same as XAP
XBP OUTP DATAB left VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ same as XAP
XBN OUTN DATAB right VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ same as XAP

* dump pair
* While the output is idle the lower pair's current flows through a third pair into loads and
* capacitors of its own, so the lower pair's drains move as in a pulse and the ring's load is the same.
XCP dumpn DUMP left VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ same as XAP
XCN dumpp DUMP right VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ same as XAP

XLDP dumpp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP
XLDN dumpn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP
XCDP dumpp VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF, the output's load and wiring
XCDN dumpn VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ same as XCDP

* lower pair on the ring
XIP left INP pair VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ regular threshold, so its drains sit above its sources with the ring near VDD
XIN right INN pair VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ same as XIP

* tail
XTS pair TAIL_EN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 0.12 V at 4 mA
XTI tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ 40 copies of the VBX finger, 4 mA

.ends cml_xor
