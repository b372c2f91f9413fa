* static_div gated 7-bit ripple counter
.subckt static_div CLK CNT_EN DIV_RST Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS

* clock gate
XM_gate_pa clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND, fast path from CLK
XM_gate_pb clock_b CNT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND
XM_gate_na clock_b CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter width
XM_gate_nb gate_mid CNT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter width

* reset
XM_rst1p reset_b DIV_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reset fans out to fourteen gates
XM_rst1n reset_b DIV_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset fans out to fourteen gates
XM_rst2p reset reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reset fans out to fourteen gates
XM_rst2n reset reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset fans out to fourteen gates

* stage 0
XMs0_ckp clk_0 clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs0_ckn clk_0 clock_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs0_tgmn qm_0 clock_b a_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs0_tgmp qm_0 clk_0 a_0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs0_invmp ab_0 a_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs0_invmn ab_0 a_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs0_fbmp1 fbmp_0 ab_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbmp2 a_0 clock_b fbmp_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbmn2 a_0 clk_0 fbmn_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbmn1 fbmn_0 ab_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_rstm2 a_0 clk_0 rstm_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs0_rstm1 rstm_0 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs0_tgsn ab_0 clk_0 b_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs0_tgsp ab_0 clock_b b_0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs0_invsp q_0 b_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs0_invsn q_0 b_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs0_fbsp1 fbsp_0 q_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbsp2 b_0 clk_0 fbsp_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbsn2 b_0 clock_b fbsn_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_fbsn1 fbsn_0 q_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs0_rsts b_0 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs0_qmp qm_0 q_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs0_qmn qm_0 q_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs0_o1p qb_0 q_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs0_o1n qb_0 q_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs0_o2p Q0 qb_0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs0_o2n Q0 qb_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q0 Q0 VSS 10f $ wire estimate

* stage 1
XMs1_ckp clk_1 Q0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs1_ckn clk_1 Q0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs1_tgmn qm_1 Q0 a_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs1_tgmp qm_1 clk_1 a_1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs1_invmp ab_1 a_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs1_invmn ab_1 a_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs1_fbmp1 fbmp_1 ab_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbmp2 a_1 Q0 fbmp_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbmn2 a_1 clk_1 fbmn_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbmn1 fbmn_1 ab_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_rstm2 a_1 clk_1 rstm_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs1_rstm1 rstm_1 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs1_tgsn ab_1 clk_1 b_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs1_tgsp ab_1 Q0 b_1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs1_invsp q_1 b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs1_invsn q_1 b_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs1_fbsp1 fbsp_1 q_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbsp2 b_1 clk_1 fbsp_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbsn2 b_1 Q0 fbsn_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_fbsn1 fbsn_1 q_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs1_rsts b_1 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs1_qmp qm_1 q_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs1_qmn qm_1 q_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs1_o1p qb_1 q_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs1_o1n qb_1 q_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs1_o2p Q1 qb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs1_o2n Q1 qb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q1 Q1 VSS 10f $ wire estimate

* stage 2
XMs2_ckp clk_2 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs2_ckn clk_2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs2_tgmn qm_2 Q1 a_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs2_tgmp qm_2 clk_2 a_2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs2_invmp ab_2 a_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs2_invmn ab_2 a_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs2_fbmp1 fbmp_2 ab_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbmp2 a_2 Q1 fbmp_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbmn2 a_2 clk_2 fbmn_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbmn1 fbmn_2 ab_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_rstm2 a_2 clk_2 rstm_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs2_rstm1 rstm_2 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs2_tgsn ab_2 clk_2 b_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs2_tgsp ab_2 Q1 b_2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs2_invsp q_2 b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs2_invsn q_2 b_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs2_fbsp1 fbsp_2 q_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbsp2 b_2 clk_2 fbsp_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbsn2 b_2 Q1 fbsn_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_fbsn1 fbsn_2 q_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs2_rsts b_2 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs2_qmp qm_2 q_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs2_qmn qm_2 q_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs2_o1p qb_2 q_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs2_o1n qb_2 q_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs2_o2p Q2 qb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs2_o2n Q2 qb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q2 Q2 VSS 10f $ wire estimate

* stage 3
XMs3_ckp clk_3 Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs3_ckn clk_3 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs3_tgmn qm_3 Q2 a_3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs3_tgmp qm_3 clk_3 a_3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs3_invmp ab_3 a_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs3_invmn ab_3 a_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs3_fbmp1 fbmp_3 ab_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbmp2 a_3 Q2 fbmp_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbmn2 a_3 clk_3 fbmn_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbmn1 fbmn_3 ab_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_rstm2 a_3 clk_3 rstm_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs3_rstm1 rstm_3 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs3_tgsn ab_3 clk_3 b_3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs3_tgsp ab_3 Q2 b_3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs3_invsp q_3 b_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs3_invsn q_3 b_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs3_fbsp1 fbsp_3 q_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbsp2 b_3 clk_3 fbsp_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbsn2 b_3 Q2 fbsn_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_fbsn1 fbsn_3 q_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs3_rsts b_3 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs3_qmp qm_3 q_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs3_qmn qm_3 q_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs3_o1p qb_3 q_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs3_o1n qb_3 q_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs3_o2p Q3 qb_3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs3_o2n Q3 qb_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q3 Q3 VSS 10f $ wire estimate

* stage 4
XMs4_ckp clk_4 Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs4_ckn clk_4 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs4_tgmn qm_4 Q3 a_4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs4_tgmp qm_4 clk_4 a_4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs4_invmp ab_4 a_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs4_invmn ab_4 a_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs4_fbmp1 fbmp_4 ab_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbmp2 a_4 Q3 fbmp_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbmn2 a_4 clk_4 fbmn_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbmn1 fbmn_4 ab_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_rstm2 a_4 clk_4 rstm_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs4_rstm1 rstm_4 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs4_tgsn ab_4 clk_4 b_4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs4_tgsp ab_4 Q3 b_4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs4_invsp q_4 b_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs4_invsn q_4 b_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs4_fbsp1 fbsp_4 q_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbsp2 b_4 clk_4 fbsp_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbsn2 b_4 Q3 fbsn_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_fbsn1 fbsn_4 q_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs4_rsts b_4 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs4_qmp qm_4 q_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs4_qmn qm_4 q_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs4_o1p qb_4 q_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs4_o1n qb_4 q_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs4_o2p Q4 qb_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs4_o2n Q4 qb_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q4 Q4 VSS 10f $ wire estimate

* stage 5
XMs5_ckp clk_5 Q4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs5_ckn clk_5 Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs5_tgmn qm_5 Q4 a_5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs5_tgmp qm_5 clk_5 a_5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs5_invmp ab_5 a_5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs5_invmn ab_5 a_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs5_fbmp1 fbmp_5 ab_5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbmp2 a_5 Q4 fbmp_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbmn2 a_5 clk_5 fbmn_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbmn1 fbmn_5 ab_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_rstm2 a_5 clk_5 rstm_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs5_rstm1 rstm_5 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs5_tgsn ab_5 clk_5 b_5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs5_tgsp ab_5 Q4 b_5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs5_invsp q_5 b_5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs5_invsn q_5 b_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs5_fbsp1 fbsp_5 q_5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbsp2 b_5 clk_5 fbsp_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbsn2 b_5 Q4 fbsn_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_fbsn1 fbsn_5 q_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs5_rsts b_5 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs5_qmp qm_5 q_5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs5_qmn qm_5 q_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs5_o1p qb_5 q_5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs5_o1n qb_5 q_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs5_o2p Q5 qb_5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs5_o2n Q5 qb_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q5 Q5 VSS 10f $ wire estimate

* stage 6
XMs6_ckp clk_6 Q5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ local clk, drives two gates a side
XMs6_ckn clk_6 Q5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clk, drives two gates a side
XMs6_tgmn qm_6 Q5 a_6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs6_tgmp qm_6 clk_6 a_6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master pass gate
XMs6_invmp ab_6 a_6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs6_invmn ab_6 a_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs6_fbmp1 fbmp_6 ab_6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbmp2 a_6 Q5 fbmp_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbmn2 a_6 clk_6 fbmn_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbmn1 fbmn_6 ab_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_rstm2 a_6 clk_6 rstm_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs6_rstm1 rstm_6 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master while clk is high
XMs6_tgsn ab_6 clk_6 b_6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs6_tgsp ab_6 Q5 b_6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave pass gate
XMs6_invsp q_6 b_6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5:1, sized for the toggle loop
XMs6_invsn q_6 b_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.5:1, sized for the toggle loop
XMs6_fbsp1 fbsp_6 q_6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbsp2 b_6 clk_6 fbsp_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbsn2 b_6 Q5 fbsn_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_fbsn1 fbsn_6 q_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
XMs6_rsts b_6 reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the minimum keeper
XMs6_qmp qm_6 q_6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ private copy of Qb for the master, light load
XMs6_qmn qm_6 q_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private copy of Qb for the master, light load
XMs6_o1p qb_6 q_6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output buffer
XMs6_o1n qb_6 q_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
XMs6_o2p Q6 qb_6 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of pin and wire
XMs6_o2n Q6 qb_6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 12 fF of pin and wire
Cwire_q6 Q6 VSS 10f $ wire estimate

.ends static_div
