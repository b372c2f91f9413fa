* standby: pulser idle after a search, REFCLK running, logic as routed kit cells
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/build/flow/pulser_logic.spice
.include $ROOT/build/flow/standby_ic.spice

.param vdd=1.9
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}
xiref iref vdd vref 0 bench_iref

* REFCLK from the board through 50 ohm and a bench buffer
Vrefclk refclk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.5n 16n)
Rrefclk refclk_src refclk_in 50
xdclk refclk_in refclk vdrv 0 bench_drive

* the logic: RESET_N released, no RESAMPLE, WINDOW 2 and TARGET 56 from static pins
xlogic refclk vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0
+ q6 q5 q4 q3 q2 q1 q0 code5 code4 code3 code2 code1 code0
+ bias_en sample run div_en div_rst cnt_en ready range_err vdd 0 pulser_logic

* the pulser, ON and DATA low
xtop vdd 0 iref 0 0 bias_en sample run div_en div_rst cnt_en
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog
Cloadp outp 0 100f
Cloadn outn 0 100f
Cready ready 0 5f
Crange range_err 0 5f

* bias as held after the search
.ic v(xtop.vbn_h)=0.92 v(xtop.vbp_h)=0.98 v(xtop.vbx_h)=0.89

* Only the supply and two logic outputs are kept, since the routed logic has thousands of nodes.
* Nothing but REFCLK moves here, so the step may grow to 1 ns between its edges.
.tran 50p 196n 0 1n
.save i(VDD) v(vdd) v(ready) v(bias_en)
.control
set num_threads=1
run
let supply_power = -v(vdd) * i(VDD)
meas tran power_avg avg supply_power from=100n to=196n
meas tran ready_min min v(ready) from=100n to=196n
meas tran bias_en_max max v(bias_en) from=100n to=196n
let power_uw = power_avg * 1e6
print power_uw
.endc
.end
