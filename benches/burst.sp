* burst: the end of a resample, then the idle between the pulses of a burst, logic as routed kit cells
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/build/flow/pulser_logic.spice
.include $ROOT/build/flow/resample_ic.spice

* The run starts two REFCLK rising edges before SAMPLE falls, in the state that the gate-level run
* dumped there. The DAC and the sample switches start at their operating point at the held code, which
* stands for a settled sample, so the 56 cycles of warm-up and sample are not simulated again.

* analog blocks and logic on supplies of their own, so that each part of the power is read
.param vdd=1.9
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}
xiref iref vdd vref 0 bench_iref

* REFCLK from the board through 50 ohm and a bench buffer, high at the start as in the dumped state
Vrefclk refclk_src 0 pulse({vdd} 0 4n 0.5n 0.5n 7.5n 16n)
Rrefclk refclk_src refclk_in 50
xdclk refclk_in refclk vdrv 0 bench_drive
Cwire_refclk refclk 0 8.1f

* RESET_N high, RESAMPLE low
Vhigh high_src 0 {vdd}
Rreset high_src reset_in 50
xdreset reset_in reset_n vdrv 0 bench_drive
Rresample 0 resample_in 50
xdresample resample_in resample vdrv 0 bench_drive

* the logic: WINDOW 2 and TARGET 56 from static pins
xlogic refclk reset_n resample 0 0 0 0 0 0 vddl 0 0 0 0 0 0 0 0 0 vddl vddl vddl 0 0 0
+ q6 q5 q4 q3 q2 q1 q0 code5 code4 code3 code2 code1 code0
+ bias_en sample run div_en div_rst cnt_en ready range_err vddl 0 pulser_logic

* the pulser, ON and DATA low
xtop vdd 0 iref 0 0 bias_en sample run div_en div_rst cnt_en
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog
Cloadp outp 0 100f
Cloadn outn 0 100f
Cready ready 0 5f
Crange range_err 0 5f

.tran 50p 1060n 0 1n
.save i(VDD) i(VDDL) v(vdd) v(vddl) v(ready) v(bias_en) v(sample) v(xtop.vbp) v(xtop.vbp_h)
.control
set num_threads=1
run
let analog_power = -v(vdd) * i(VDD)
let logic_power = -v(vddl) * i(VDDL)
let supply_power = analog_power + logic_power

* the end of the sample, in the logic's order
meas tran supply_avg avg v(vdd) from=0 to=1060n
let half = supply_avg / 2
meas tran sample_off when v(sample)=$&half fall=1
meas tran bias_off when v(bias_en)=$&half fall=1
meas tran ready_on when v(ready)=$&half rise=1

* between the pulses of a burst, 0.1 to 1 us after BIAS_EN falls
let burst_from = bias_off + 100n
let burst_to = bias_off + 1000n
meas tran power_avg avg supply_power from=$&burst_from to=$&burst_to
meas tran analog_avg avg analog_power from=$&burst_from to=$&burst_to
meas tran logic_avg avg logic_power from=$&burst_from to=$&burst_to
meas tran vbp_start find v(xtop.vbp) at=$&burst_from
meas tran vbp_end find v(xtop.vbp) at=$&burst_to
meas tran vbp_h_start find v(xtop.vbp_h) at=$&burst_from
meas tran vbp_h_end find v(xtop.vbp_h) at=$&burst_to

let power_uw = power_avg * 1e6
let analog_uw = analog_avg * 1e6
let logic_uw = logic_avg * 1e6
let sample_to_bias_off_ns = (bias_off - sample_off) * 1e9
let bias_off_to_ready_ns = (ready_on - bias_off) * 1e9
let vbp_h_drift_mv = (vbp_h_end - vbp_h_start) * 1e3
print power_uw analog_uw logic_uw sample_to_bias_off_ns bias_off_to_ready_ns vbp_start vbp_end vbp_h_drift_mv
.endc
.end
