* bias_hold: sample and hold for the ring bias
.subckt bias_hold VBP VBN VBX SAMPLE TAIL_ENB VBP_H VBN_H VBX_H VDD VSS

* switch drive
* The PMOS dummies take a twice-inverted copy of SAMPLE so that they turn on only after the PMOS switches are off.
XMsample_bp sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 leaks 25 nA/um at ff_hot
XMsample_bn sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsample_dp sample_d sample_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 leaks 25 nA/um at ff_hot
XMsample_dn sample_d sample_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* VBN switch
XMvbn_n VBN SAMPLE VBN_H VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, a standard nfet barely conducts at 0.95 V
XMvbn_p VBN sample_b VBN_H VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, off hard in hold because its gate is at VDD
XMvbn_nd VBN_H sample_b VBN_H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch
XMvbn_pd VBN_H sample_d VBN_H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch

* VBX switch, same as the VBN switch
XMvbx_n VBX SAMPLE VBX_H VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMvbn_n
XMvbx_p VBX sample_b VBX_H VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMvbn_p
XMvbx_nd VBX_H sample_b VBX_H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch
XMvbx_pd VBX_H sample_d VBX_H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch

* VBP switch
XMvbp_n VBP SAMPLE VBP_H VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on resistance well below 1/gm of the replica
XMvbp_p VBP sample_b VBP_H VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.35 for leakage, VBP sits near VDD when off
XMvbp_nd VBP_H sample_b VBP_H VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the switch
XMvbp_pd VBP_H sample_d VBP_H VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the switch

* VBN hold, 10 x 0.81 pF
XCvbn1 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn2 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn3 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn4 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn5 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn6 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn7 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn8 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn9 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbn10 VBN_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VBP hold, 5 x 0.81 pF
* Held against VDD, where the load sources sit, so a supply step after the sample leaves their Vgs alone.
XCvbp1 VBP_H VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbp2 VBP_H VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbp3 VBP_H VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbp4 VBP_H VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbp5 VBP_H VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VBP supply share
* With the loads' Vgs held, the ring still slows as VDD rises, because its tails' drains rise with it (55 %/V
* at ss_hot with only the wire to VSS). About 8% of VBP_H on VSS gives the loads a little Vgs back as VDD rises.
* The share is the MIM alone. The wire runs over a VDD plane, since 100 fF more or less of it to VSS moved the
* pushing by 10 to 14 %/V.
XCvbp_share VBP_H VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.38 pF, 8% of VBP_H

* VBX hold, 10 x 0.81 pF
XCvbx1 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx2 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx3 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx4 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx5 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx6 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx7 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx8 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx9 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbx10 VBX_H VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail enable cancellation, 20 fF for each 60 tail units on TAIL_EN
* TAIL_ENB falls as the tails turn on and pulls back the charge the tail gates push onto the held nodes.
* The XOR's 160 units switch on GATE and are not cancelled; they move only the output amplitude.
XCcancel1 VBN_H TAIL_ENB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCcancel2 VBN_H TAIL_ENB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCcancel3 VBN_H TAIL_ENB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCcancel4 VBX_H TAIL_ENB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ tap and dummy, 40 units

Cwire_VBN_H VBN_H VSS 100f $ wire estimate
Cwire_VBP_H VBP_H VDD 100f $ wire estimate, over a VDD plane
Cwire_VBX_H VBX_H VSS 100f $ wire estimate
.ends bias_hold
