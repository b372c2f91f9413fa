* CML output XOR
.subckt cml_xor INP INN DATA DATAB DUMP TAIL_EN OUTP OUTN VBN VDD VSS

* loads
XLP OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ about 270 ohm, L=0.18 for the swing at 4.3 GHz ss_hot
XLN OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP

* quad on the ring
XAP OUTN INP srca VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ largest quad the ring drives at 4.2 GHz
XAN OUTP INN srca VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XAP
XBP OUTP INP srcb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XAP
XBN OUTN INN srcb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XAP

* dump pair
* While the output is idle the tail current flows through a third pair on the ring into its own loads,
* so the ring sees one conducting pair and its Miller load in a count as in a pulse, and the outputs sit at VDD.
XCP dumpn INP srcc VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XAP
XCN dumpp INN srcc VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XAP
XLDP dumpp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP
XLDN dumpn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ same as XLP
XCDP dumpp VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF, sets the count against the pulse frequency
XCDN dumpn VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ same as XCDP

* data switches
XDA srca DATA steer VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ about 0.18 V at 3.2 mA
XDB srcb DATAB steer VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ same as XDA
XDC srcc DUMP steer VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ same as XDA

* tail
XTS steer TAIL_EN tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 0.11 V at 3.2 mA
XTI tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=160 ad=23.2 as=23.49 pd=206.4 ps=208.98 $ 160 bias units, 3.2 mA

.ends cml_xor
