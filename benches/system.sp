* system: 32 ns search on transistors with the logic in Icarus, a pulse, then a pulse after a resample from leaked hold
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice

.param vdd=1.8
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VHI vhi 0 {vdd}

* reference current
xiref iref vdd vref 0 bench_iref

* pins from outside: REFCLK and RESET_N through 50 ohm into kit buffers
Vrefclk refclk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.5n 16n)
Rrefclk refclk_src refclk_pin 50
xbuf_refclk refclk_pin 0 0 vdd vdd refclk_in sky130_fd_sc_hd__buf_2
Vreset reset_src 0 pwl(0 {vdd} 2n {vdd} 2.5n 0 40n 0 40.5n {vdd})
Rreset reset_src reset_pin 50
xbuf_reset reset_pin 0 0 vdd vdd reset_in sky130_fd_sc_hd__buf_2
Vdata data_src 0 0
Rdata data_src data_pin 50
xbuf_data data_pin 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
Vresample resample_src 0 pwl(0 0 4424n 0 4424.5n {vdd} 4474n {vdd} 4474.5n 0)
Rresample resample_src resample_pin 50
xbuf_resample resample_pin 0 0 vdd vdd resample_in sky130_fd_sc_hd__buf_2

* leaked hold: after the first pulse the held nodes are pulled to VSS, as after a long standby
Vleak leak_src 0 pwl(0 0 4304n 0 4304.5n {vdd} 4384n {vdd} 4384.5n 0)
Rleak leak_src leak_pin 50
xbuf_leak leak_pin 0 0 vdd vdd leak sky130_fd_sc_hd__buf_2
XMleak_n xtop.vbn_h leak 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMleak_p xtop.vbp_h leak 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMleak_x xtop.vbx_h leak 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* into the logic
aclk [refclk_in reset_in resample_in] [d_refclk d_reset_n d_resample] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
aconst [0 0 0 0 0 0 vhi 0] [w7 w6 w5 w4 w3 w2 w1 w0] to_logic
aconst2 [0 0 0 0 0 0 0 0 vhi vhi vhi 0 0 0] [t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] to_logic
aq [q6_in q5_in q4_in q3_in q2_in q1_in q0_in] [d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/pulser_logic.vvp"]
alogic [d_refclk d_reset_n d_resample w7 w6 w5 w4 w3 w2 w1 w0
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_bias_en d_sample d_run d_div_en d_div_rst d_cnt_en
+ d_ready d_range_err] logic

* a 3 ns pulse 20 ns after each rise of READY
aready_late d_ready d_ready_late late
.model late d_buffer rise_delay=20n fall_delay=20n input_load=1f
aready_later d_ready_late d_ready_later_b later
.model later d_inverter rise_delay=3n fall_delay=3n input_load=1f
aon_pulse [d_ready_late d_ready_later_b] d_on one_shot
.model one_shot d_and rise_delay=10p fall_delay=10p input_load=1f

* out of the logic through kit buffers
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_bias_en d_sample d_run d_div_en d_div_rst d_cnt_en
+ d_ready d_range_err d_on]
+ [code5_l code4_l code3_l code2_l code1_l code0_l bias_en_l sample_l run_l div_en_l div_rst_l cnt_en_l
+ ready_l range_err_l on_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xb_code5 code5_l 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xb_code4 code4_l 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xb_code3 code3_l 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xb_code2 code2_l 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb_code1 code1_l 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb_code0 code0_l 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb_bias_en bias_en_l 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xb_sample sample_l 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xb_run run_l 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xb_div_en div_en_l 0 0 vdd vdd div_en sky130_fd_sc_hd__buf_2
xb_div_rst div_rst_l 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2
xb_cnt_en cnt_en_l 0 0 vdd vdd cnt_en sky130_fd_sc_hd__buf_2
xb_ready ready_l 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xb_range_err range_err_l 0 0 vdd vdd range_err sky130_fd_sc_hd__buf_2
xb_on on_l 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xb_q0 q0 0 0 vdd vdd q0_in sky130_fd_sc_hd__buf_1
xb_q1 q1 0 0 vdd vdd q1_in sky130_fd_sc_hd__buf_1
xb_q2 q2 0 0 vdd vdd q2_in sky130_fd_sc_hd__buf_1
xb_q3 q3 0 0 vdd vdd q3_in sky130_fd_sc_hd__buf_1
xb_q4 q4 0 0 vdd vdd q4_in sky130_fd_sc_hd__buf_1
xb_q5 q5 0 0 vdd vdd q5_in sky130_fd_sc_hd__buf_1
xb_q6 q6 0 0 vdd vdd q6_in sky130_fd_sc_hd__buf_1

* the pulser
xtop vdd 0 iref on data bias_en sample run div_en div_rst cnt_en
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog

* pulse driver input
Cloadp outp 0 100f
Cloadn outn 0 100f
Cready ready 0 5f
Crange range_err 0 5f

.option trtol=1
.tran 20p 5.56u 0 10n
.save v(on) v(outp) v(outn) v(ready) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.vbn_h)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata system.txt v(on) v(outp,outn) v(ready) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.vbn_h)
.endc
.end
