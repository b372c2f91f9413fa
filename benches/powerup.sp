* powerup: supplies ramped in 50 ns with RESET_N held low, REFCLK running, logic as routed kit cells
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/build/flow/pulser_logic.spice

* analog blocks, logic and drivers ramp together; the reference branch stays up, since it belongs to the host
.param vdd=1.9
VDD vdd 0 pwl(0 0 50n {vdd})
VDDL vddl 0 pwl(0 0 50n {vdd})
VDRV vdrv 0 pwl(0 0 50n {vdd})
VREF vref 0 {vdd}
xiref iref vdd vref 0 bench_iref

* REFCLK from the board through 50 ohm and a bench buffer
Vrefclk refclk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.5n 16n)
Rrefclk refclk_src refclk_in 50
xdclk refclk_in refclk vdrv 0 bench_drive
Cwire_refclk refclk 0 8.1f

* RESET_N held low
Rreset 0 reset_in 50
xdreset reset_in reset_n vdrv 0 bench_drive

* the logic: WINDOW 2 and TARGET 56 from static pins
xlogic refclk reset_n 0 0 0 0 0 0 0 vddl 0 0 0 0 0 0 0 0 0 vddl vddl vddl 0 0 0
+ q6 q5 q4 q3 q2 q1 q0 code5 code4 code3 code2 code1 code0
+ bias_en sample run div_en div_rst cnt_en ready range_err vddl 0 pulser_logic

* the pulser, ON and DATA low
xtop vdd 0 iref 0 0 bias_en sample run div_en div_rst cnt_en
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog
Cloadp outp 0 100f
Cloadn outn 0 100f
Cready ready 0 5f
Crange range_err 0 5f

.tran 50p 1050n 0 1n
.save i(VDD) i(VDDL) v(vdd) v(vddl) v(bias_en) v(sample) v(xtop.vbp)
.control
set num_threads=1
run
let analog_power = -v(vdd) * i(VDD)
let logic_power = -v(vddl) * i(VDDL)
let supply_power = analog_power + logic_power

* 0.1 to 1 us after the ramp
meas tran reset_avg avg supply_power from=150n to=1050n
meas tran analog_avg avg analog_power from=150n to=1050n
meas tran logic_avg avg logic_power from=150n to=1050n
meas tran bias_en_max max v(bias_en) from=150n to=1050n
meas tran sample_max max v(sample) from=150n to=1050n
meas tran vbp_start find v(xtop.vbp) at=150n
meas tran vbp_end find v(xtop.vbp) at=1050n

let reset_power_uw = reset_avg * 1e6
let analog_uw = analog_avg * 1e6
let logic_uw = logic_avg * 1e6
print reset_power_uw analog_uw logic_uw bias_en_max sample_max vbp_start vbp_end
.endc
.end
