* two like fingers of a pair device, one drawn the other way round, a third with other junctions,
* a wider finger, a dummy and two capacitors
.subckt pair OUT IN TAIL VSS
X0 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.15
X1 TAIL IN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.6 ps=4.6
+ w=2 l=0.15
X2 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.3 ps=2.3 w=2 l=0.15
X3 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.5 as=0.5 ps=3.5 w=3 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=4 pd=20 as=0 ps=0 w=5 l=0.5
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
C0 OUT VSS 1.5f
.ends pair
