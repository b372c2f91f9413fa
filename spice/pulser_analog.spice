* pulser analog top
.subckt pulser_analog VDD VSS IREF ON DATA BIAS_EN SAMPLE RUN DIV_EN DIV_RST CNT_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUTP OUTN Q0 Q1 Q2 Q3 Q4 Q5 Q6

* bias
xdac IREF BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 vbp vbn vbx VDD VSS bias_dac
xhold vbp vbn vbx SAMPLE tail_enb vbp_h vbn_h vbx_h VDD VSS bias_hold

* ring and output
xseq ON RUN tail_en tail_enb gate gateb xor_en out_en VDD VSS pulse_seq
xcore OUTP OUTN tapp tapn DATA gate gateb xor_en tail_en out_en vbn_h vbp_h vbx_h VDD VSS osc_core

* frequency counter
xdiv tapp tapn DIV_EN div_out VDD VSS cml_div2
xcnt div_out CNT_EN DIV_RST Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS static_div

* wiring between blocks
Cwire_div_out div_out VSS 8f $ wire estimate, 50 um
Cwire_tapp tapp VSS 20f $ wire estimate, core to divider
Cwire_tapn tapn VSS 20f $ same as tapp
Cwire_outp OUTP VSS 10f $ wire estimate, core to the pins
Cwire_outn OUTN VSS 10f $ same as outp
.ends
