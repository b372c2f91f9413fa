* CML ring stage
.subckt cml_stage INP INN OUTP OUTN GATE GATEB TAIL_EN VBN VBP VDD VSS

* loads on the held bias
XLP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ 10 replica fingers, saturates at 0.63 of the tail
XLN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ same as XLP

* input pair
XIP OUTP INP pair VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ loop gain above 2 at 4.2 GHz, lvt for headroom at 1.7 V
XIN OUTN INN pair VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ same as XIP

* forcing pair, holds OUTP low while GATE is low
XFP OUTP VDD force VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ gate at the rail, carries the tail while GATE is low
XFN OUTN VSS force VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ off, equal load on both outputs

* tail steering
XGP pair GATE steer VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ under 0.1 V at 1.2 mA
XGN force GATEB steer VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as XGP

* tail
XTS steer TAIL_EN tail VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ under 0.1 V at 1.2 mA
XTI tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ four times the VBN diode, 16 I_dac

.ends cml_stage
