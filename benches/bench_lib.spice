* Bench sources built from kit devices

* CMOS driver for a digital input, about the strength of a buf_2
.subckt bench_drive IN OUT VDD VSS
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.37 as=0.73 pd=2.84 ps=5.68
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.0 ps=4.0
.ends

* IREF from a PMOS mirror on VDD; the reference branch has its own supply so that only the
* mirrored current is charged to the pulser
* The pair stands for a host reference of about 0.5% (one sigma). A W=4 L=1 pair spread IREF by 2%,
* which alone moved the tuning curve by 1.8%.
.subckt bench_iref OUT VDD VREF VSS
Iset gate VSS 20u
XPD gate gate VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPM OUT gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
