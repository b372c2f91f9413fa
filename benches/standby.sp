* standby: pulser idle after a search, then held in reset, REFCLK running, logic as routed kit cells
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/build/flow/pulser_logic.spice
.include $ROOT/build/flow/standby_ic.spice

* analog blocks and logic on supplies of their own, so that each part of the power is read
.param vdd=1.9
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}
xiref iref vdd vref 0 bench_iref

* REFCLK from the board through 50 ohm and a bench buffer
Vrefclk refclk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.5n 16n)
Rrefclk refclk_src refclk_in 50
xdclk refclk_in refclk_drive vdrv 0 bench_drive

* The host's buffer charges the REFCLK pin, so that power is read apart, at the pin. The routed block's
* SPEF gives its REFCLK net 8.1 fF of wire, which the cell netlist does not carry.
Vrefclk_pin refclk_drive refclk 0
Cwire_refclk refclk 0 8.1f

* RESET_N released, asserted at 200 ns
Vreset reset_src 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
Rreset reset_src reset_in 50
xdreset reset_in reset_n vdrv 0 bench_drive

* the logic: no RESAMPLE, WINDOW 2 and TARGET 56 from static pins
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

* Bias as sampled at ff_hot: the pulse bench's 48-cycle sample at code 30, the code that the
* idle state holds, 1 us after the switches opened.
.ic v(xtop.vbn_h)=0.9531 v(xtop.vbp_h)=0.8848 v(xtop.vbx_h)=0.8647

* Only the supplies and a few logic outputs are kept, since the routed logic has thousands of
* nodes. Nothing but REFCLK moves outside the reset edge, so the step may grow to 1 ns.
.tran 50p 356n 0 1n
.save i(VDD) i(VDDL) i(Vrefclk_pin) v(vdd) v(vddl) v(ready) v(bias_en) v(sample)
.control
set num_threads=1
run
let analog_power = -v(vdd) * i(VDD)
let logic_power = -v(vddl) * i(VDDL)
let supply_power = analog_power + logic_power

* idle, 100 to 196 ns
meas tran power_avg avg supply_power from=100n to=196n
meas tran analog_avg avg analog_power from=100n to=196n
meas tran logic_avg avg logic_power from=100n to=196n

* Charge into the pin over one rising edge of REFCLK (at 165 ns), which the host's buffer draws from its
* supply once a period. An average of the current's positive part read twice as much at the 1 ns steps here.
meas tran pin_charge integ i(Vrefclk_pin) from=164n to=172n
meas tran supply_avg avg v(vdd) from=100n to=196n
meas tran ready_min min v(ready) from=100n to=196n
meas tran bias_en_max max v(bias_en) from=100n to=196n

* logic leakage between REFCLK edges, two high and two low phases
meas tran quiet_high1 avg logic_power from=152n to=157n
meas tran quiet_low1 avg logic_power from=160n to=165n
meas tran quiet_high2 avg logic_power from=168n to=173n
meas tran quiet_low2 avg logic_power from=176n to=181n

* held in reset, 260 to 356 ns
meas tran reset_avg avg supply_power from=260n to=356n
meas tran reset_ready_max max v(ready) from=260n to=356n
meas tran reset_bias_en_max max v(bias_en) from=260n to=356n
meas tran reset_sample_max max v(sample) from=260n to=356n

let power_uw = power_avg * 1e6
let analog_uw = analog_avg * 1e6
let logic_uw = logic_avg * 1e6
let logic_leak_uw = (quiet_high1 + quiet_low1 + quiet_high2 + quiet_low2) / 4 * 1e6
let clock_uw = logic_uw - logic_leak_uw
let reset_power_uw = reset_avg * 1e6
let refclk_pin_uw = pin_charge * supply_avg / 16n * 1e6
print power_uw analog_uw logic_uw logic_leak_uw clock_uw reset_power_uw refclk_pin_uw
.endc
.end
