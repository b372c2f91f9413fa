* divider: ring on held bias into the dividers, count against the ring's own period
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice

.param vdd=1.8 code=0
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}
xiref iref vdd vref 0 bench_iref

* code bits, held
Vc0 c0_src 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vc1 c1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2 c2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3 c3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4 c4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vc5 c5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* sample 48 cycles of 16 ns, then the search's own sequence: divider on one cycle ahead,
* counter reset released, and a 32 ns window from the next falling edge
Vbias bias_src 0 pwl(0 0 10n 0 10.1n {vdd} 794n {vdd} 794.1n 0)
Vsample sample_src 0 pwl(0 0 10n 0 10.1n {vdd} 778n {vdd} 778.1n 0)
Vdiv div_src 0 pwl(0 0 802n 0 802.05n {vdd} 850n {vdd} 850.05n 0)
Vrun run_src 0 pwl(0 0 818n 0 818.05n {vdd} 850n {vdd} 850.05n 0)
Vrst rst_src 0 pwl(0 {vdd} 810n {vdd} 810.05n 0)
Vzero zero_src 0 0

* drivers on their own supply, 50 ohm sources
Rc0 c0_src c0_in 50
Rc1 c1_src c1_in 50
Rc2 c2_src c2_in 50
Rc3 c3_src c3_in 50
Rc4 c4_src c4_in 50
Rc5 c5_src c5_in 50
Rbias bias_src bias_in 50
Rsample sample_src sample_in 50
Rdiv div_src div_in 50
Rrun run_src run_in 50
Rrst rst_src rst_in 50
Rzero zero_src zero_in 50
xd0 c0_in code0 vdrv 0 bench_drive
xd1 c1_in code1 vdrv 0 bench_drive
xd2 c2_in code2 vdrv 0 bench_drive
xd3 c3_in code3 vdrv 0 bench_drive
xd4 c4_in code4 vdrv 0 bench_drive
xd5 c5_in code5 vdrv 0 bench_drive
xdbias bias_in bias_en vdrv 0 bench_drive
xdsample sample_in sample vdrv 0 bench_drive
xddiv div_in div_en vdrv 0 bench_drive
xdrun run_in run vdrv 0 bench_drive
xdrst rst_in div_rst vdrv 0 bench_drive
xdzero zero_in low vdrv 0 bench_drive

* the pulser, ring and divider enabled for a 32 ns window as in a search step
xtop vdd 0 iref low low bias_en sample run div_en div_rst run
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog

* pulse driver input, logic inputs on the counter
Cloadp outp 0 100f
Cloadn outn 0 100f
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f

.option trtol=1
.tran 10p 900n 0 10n
.save v(run) v(xtop.tapp) v(xtop.tapn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata divider.txt v(run) v(xtop.tapp,xtop.tapn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
