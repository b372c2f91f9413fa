* bias_dac: load and tail bias DAC (written by scripts/bias_dac_netlist.py, edit that instead)
.subckt bias_dac_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 leaks 25 nA/um at ff_hot
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends bias_dac_inverter

.subckt bias_dac IREF BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBP VBN VBX VDD VSS

* enable
Xenable BIAS_EN enable_b VDD VSS bias_dac_inverter
XMiref IREF BIAS_EN VBR VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ passes 20 uA at ss_cold with the pin below 1.3 V, 0.4 nA off at ff_hot
XMvbr_off VBR enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L so it steals no IREF when off
XMvbx_off VBX enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the buffer bias when off
XMvbn_off VBN enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the tail bias when off
XMgate_off dac_gate enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L so it steals no DAC current when off

* PMOS gates parked at VDD
* A floating PMOS gate node rises only on its diode's subthreshold current, for tens of microseconds
* after BIAS_EN falls, and until then the copies on it conduct into the nodes parked at VSS.
XMvbp_up VBP BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 leaks nothing into the sample
XMmirror_up mirror BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvbp_up
XMbuffer_up buffer_mirror BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvbp_up

* reference diode, four long devices at 5 uA
* The offset and both copies below are the same W=2 L=4 device, because the offset sets the whole
* tuning range and a few W=1 L=0.5 units moved it by up to 12% between mismatch samples.
XMref0 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 for matching
XMref1 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref3 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBR start-up kick
* The offset hangs 76 reference devices on VBR, which IREF alone would charge in about 250 ns. XMvbr_kick
* charges VBR from VDD until four reference devices draw more than the load's 8 uA, which happens at 40% of
* their final current. Above that, vbr_kick sits near VSS and only IREF drives VBR.
XMvbr_detect0 vbr_kick VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbr_detect1 vbr_kick VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbr_detect2 vbr_kick VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbr_detect3 vbr_kick VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbr_load vbr_kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMload
XMvbr_kick_off vbr_kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMvbr_kick VDD vbr_kick VBR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage in standby

* offset, 19 reference devices, each 4 in parallel (380 uA)
XMoffset_on VBP VDD offset_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 m=4 mult=4 $ always on, matches the bit switches' drop
XMoffset0 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset1 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset2 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset3 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset4 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset5 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset6 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset7 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset8 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset9 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset10 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset11 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset12 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset13 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset14 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset15 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset16 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset17 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMoffset18 offset_mid VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* copy to the DAC gate, 20 uA halved by the mirror
XMcopy_gate0 mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_gate1 mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_gate2 mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_gate3 mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2, its mismatch moves every bit
XMmirror2 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMmirror1
XMsource dac_gate mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ 10 uA a copy

* copy to the buffer bias, 20 uA mirrored five times into one tail finger
XMcopy_buffer0 buffer_mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_buffer1 buffer_mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_buffer2 buffer_mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_buffer3 buffer_mirror VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_mirror buffer_mirror buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMmirror1
XMbuffer_source VBX buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ five fingers of XMbuffer_mirror, 100 uA
XMunit VBX VBX VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of every buffer tail, keep as is

* start-up kick
* XMkick charges VBX and its hold capacitor from VDD until VBX passes the detector trip, which the load current
* sets about 0.1 V below the final VBX. Above the trip, kick sits near VSS and only the copy drives VBX.
XMdetect kick VBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 18 uA at the final VBX
XMload kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 8 uA, well under the detector current
XMkick_off kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMkick VDD kick VBX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 8 pF to 0.8 V in about 100 ns

* DAC gate diode, 25 LSB sinks at 80 uA
* Every sink is the same long device, repeated, so the ratios hold without layout effects
* and each copy has its own mismatch. The diode is wired like a bit (sinks, then an on switch).
XMdiode_on dac_gate VDD diode_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=4 mult=4 $ always on, matches the bit switches' drop
XMdiode0 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ W=0.5 L=8 puts the midscale step within 0.4 LSB at 3 sigma
XMdiode1 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode2 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode3 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode4 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode5 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode6 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode7 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode8 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode9 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode10 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode11 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode12 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode13 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode14 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode15 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode16 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode17 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode18 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode19 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode20 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode21 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode22 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode23 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMdiode24 diode_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* code complements
Xcode0 CODE0 code0_b VDD VSS bias_dac_inverter
Xcode1 CODE1 code1_b VDD VSS bias_dac_inverter
Xcode2 CODE2 code2_b VDD VSS bias_dac_inverter
Xcode3 CODE3 code3_b VDD VSS bias_dac_inverter
Xcode4 CODE4 code4_b VDD VSS bias_dac_inverter
Xcode5 CODE5 code5_b VDD VSS bias_dac_inverter

* binary bits, 2^k LSB each
XMbit0_on VBP CODE0 bit0_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ steers into the replica
XMbit0_off VDD code0_b bit0_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ dumps to VDD, keeps the sinks in saturation
XMbit0_0 bit0_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit1_on VBP CODE1 bit1_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ steers into the replica
XMbit1_off VDD code1_b bit1_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ dumps to VDD, keeps the sinks in saturation
XMbit1_0 bit1_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit1_1 bit1_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit2_on VBP CODE2 bit2_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ steers into the replica
XMbit2_off VDD code2_b bit2_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ dumps to VDD, keeps the sinks in saturation
XMbit2_0 bit2_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit2_1 bit2_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit2_2 bit2_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit2_3 bit2_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_on VBP CODE3 bit3_mid VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30 $ steers into the replica
XMbit3_off VDD code3_b bit3_mid VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30 $ dumps to VDD, keeps the sinks in saturation
XMbit3_0 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_1 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_2 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_3 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_4 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_5 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_6 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit3_7 bit3_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_on VBP CODE4 bit4_mid VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ steers into the replica
XMbit4_off VDD code4_b bit4_mid VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ dumps to VDD, keeps the sinks in saturation
XMbit4_0 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_1 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_2 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_3 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_4 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_5 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_6 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_7 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_8 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_9 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_10 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_11 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_12 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_13 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_14 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit4_15 bit4_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_on VBP CODE5 bit5_mid VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ steers into the replica
XMbit5_off VDD code5_b bit5_mid VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ dumps to VDD, keeps the sinks in saturation
XMbit5_0 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_1 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_2 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_3 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_4 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_5 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_6 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_7 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_8 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_9 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_10 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_11 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_12 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_13 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_14 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_15 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_16 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_17 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_18 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_19 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_20 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_21 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_22 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_23 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_24 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_25 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_26 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_27 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_28 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_29 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_30 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMbit5_31 bit5_mid dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* load replica and tail copies
* The ring load is 10 replica fingers and the ring tail 12 fingers, so with four copies for each replica finger
* into three tail fingers the load's saturation current is 0.63 of the tail current at every corner and code.
XMreplica VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ ring load fingers at the load's own current density
XMtail_copy0 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMreplica
XMtail_copy1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_copy2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_copy3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_diode0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ three fingers of a ring tail
XMtail_copy4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_copy5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_copy6 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_copy7 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtail_diode1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

Cwire_VBP VBP VSS 20f $ wire estimate
Cwire_VBN VBN VSS 20f $ wire estimate
Cwire_VBX VBX VSS 20f $ wire estimate
.ends bias_dac
