* cml_div2 CML divide-by-two with CMOS output
.subckt cml_div2 INP INN DIV_EN DIV_OUT VDD VSS

* enable
XM_en_p enable_b DIV_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, L=0.25 for low leakage
XM_en_n enable_b DIV_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* local bias
XM_ref_sw ref_top enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop small against the reference resistor
XR_ref ref_top bias_n VSS sky130_fd_pr__res_high_po_0p35 l=21 $ about 22 kOhm, about 50 uA reference
XM_ref bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, L=0.25 keeps the tails' Vds,sat near 0.2 V
XM_ref_off bias_n enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the bias at VSS when disabled

* clock level shift
XM_sf_p VDD INP clk_p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt follower, clock down by about 0.7 V, few fF at the pin
XM_sf_n VDD INN clk_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt follower, clock down by about 0.7 V, few fF at the pin
XM_sf_tail_p clk_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 120 uA for follower bandwidth into the clock pairs
XM_sf_tail_n clk_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 120 uA for follower bandwidth into the clock pairs

* master latch
XR_master_p VDD master_p VSS sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.9 kOhm, about 0.3 V swing
XR_master_n VDD master_n VSS sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.9 kOhm, about 0.3 V swing
XM_master_dp master_n slave_n master_track VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt keeps the three-high stack inside 1.7 V
XM_master_dn master_p slave_p master_track VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt keeps the three-high stack inside 1.7 V
XM_master_lp master_n master_p master_hold VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the data pair, holds firmly at 2.4 GHz
XM_master_ln master_p master_n master_hold VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the data pair, holds firmly at 2.4 GHz
XM_master_ct master_track clk_p master_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide lvt, low Vgs above the tail
XM_master_ch master_hold clk_n master_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide lvt, low Vgs above the tail
XM_master_tail master_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5x reference, 0.2 V slave swing at 5.4 GHz ss_hot

* slave latch
XR_slave_p VDD slave_p VSS sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.9 kOhm, about 0.3 V swing
XR_slave_n VDD slave_n VSS sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.9 kOhm, about 0.3 V swing
XM_slave_dp slave_n master_p slave_track VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt keeps the three-high stack inside 1.7 V
XM_slave_dn slave_p master_n slave_track VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt keeps the three-high stack inside 1.7 V
XM_slave_lp slave_n slave_p slave_hold VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the data pair, holds firmly at 2.4 GHz
XM_slave_ln slave_p slave_n slave_hold VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the data pair, holds firmly at 2.4 GHz
XM_slave_ct slave_track clk_n slave_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide lvt, low Vgs above the tail
XM_slave_ch slave_hold clk_p slave_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide lvt, low Vgs above the tail
XM_slave_tail slave_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5x reference, 0.2 V slave swing at 5.4 GHz ss_hot

* sense supply
XM_sense_hdr sense_vdd enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ cuts lvt PMOS leakage when disabled, 0.06 to 0.16 V drop

* CML to CMOS
XC_cpl_p slave_p sense_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, about 3x the sense input
XM_sense_p_p sense_out_p sense_p sense_vdd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair trips near midsupply with gain left at ss_cold
XM_sense_n_p sense_out_p sense_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair trips near midsupply with gain left at ss_cold
XR_fb_p sense_out_p fb_p VSS sky130_fd_pr__res_high_po_0p35 l=18 $ about 19 kOhm, 0.8 ns self-bias recovers quickly at ring start
XM_fb_n_p sense_p DIV_EN fb_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_fb_p_p sense_p enable_b fb_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_sense_off_p sense_p enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the input at VSS, no crowbar current when disabled

* CML to CMOS, dummy on slave_n
XC_cpl_n slave_n sense_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, about 3x the sense input
XM_sense_p_n sense_out_n sense_n sense_vdd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, same load on slave_n
XM_sense_n_n sense_out_n sense_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, same load on slave_n
XR_fb_n sense_out_n fb_n VSS sky130_fd_pr__res_high_po_0p35 l=18 $ about 19 kOhm, 0.8 ns self-bias recovers quickly at ring start
XM_fb_n_n sense_n DIV_EN fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_fb_p_n sense_n enable_b fb_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_sense_off_n sense_n enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the input at VSS, no crowbar current when disabled

* second sense stage
XC_cpl_2 sense_out_p sense_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, about 3x the sense input
XM_sense_p_2 sense_out_2 sense_2 sense_vdd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the first stage
XM_sense_n_2 sense_out_2 sense_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the first stage
XR_fb_2 sense_out_2 fb_2 VSS sky130_fd_pr__res_high_po_0p35 l=18 $ about 19 kOhm, 0.8 ns self-bias recovers quickly at ring start
XM_fb_n_2 sense_2 DIV_EN fb_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_fb_p_2 sense_2 enable_b fb_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bias loop when disabled
XM_sense_off_2 sense_2 enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the input at VSS, no crowbar current when disabled

* output gate
XM_amp_p conv_p sense_out_2 sense_vdd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the sense stage, shares its trip point
XM_amp_n conv_p sense_out_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as the sense stage, shares its trip point
XM_conv_off conv_p enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds conv_p low while the sense supply is off
XM_o1p conv_b conv_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1, restores full swing
XM_o1n conv_b conv_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1, restores full swing
XM_o2pa gate_b conv_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND with DIV_EN
XM_o2pb gate_b DIV_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only pulls up when disabled
XM_o2na gate_b conv_b gate_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at twice the inverter width
XM_o2nb gate_mid DIV_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at twice the inverter width
XM_o3p DIV_OUT gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives CLK of static_div and the wire
XM_o3n DIV_OUT gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives CLK of static_div and the wire
Cwire_div_out DIV_OUT VSS 5f $ wire estimate
.ends cml_div2
