* pushing: bias sampled at code 32 and held, then pulses at nominal VDD, 50 mV above, 50 mV below and nominal again
.include $ROOT/spice/pulser_analog.spice
.include $ROOT/benches/bench_lib.spice

.param vdd=1.8 code=32 step=0.05

* supply behind 0.5 ohm, stepped with 10 ns edges after the sample
Vsupply supply 0 pwl(0 {vdd} 840n {vdd} 850n {vdd + step} 900n {vdd + step} 910n {vdd}
+ 920n {vdd} 930n {vdd - step} 980n {vdd - step} 990n {vdd})
Rsupply supply vdd 0.5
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

* sample 48 cycles of 16 ns, then 3 ns pulses: one to wake the ring, one at nominal, one 30 ns after each step
* The first pulse after the sample starts about 0.1% fast and is left out, since it would set the reference.
Vbias bias_src 0 pwl(0 0 10n 0 10.1n {vdd} 794n {vdd} 794.1n 0)
Vsample sample_src 0 pwl(0 0 10n 0 10.1n {vdd} 778n {vdd} 778.1n 0)
Von on_src 0 pwl(0 0 800n 0 800.05n {vdd} 803n {vdd} 803.05n 0 820n 0 820.05n {vdd} 823n {vdd} 823.05n 0
+ 880n 0 880.05n {vdd} 883n {vdd} 883.05n 0
+ 960n 0 960.05n {vdd} 963n {vdd} 963.05n 0 1020n 0 1020.05n {vdd} 1023n {vdd} 1023.05n 0)
Vzero zero_src 0 0
Vone one_src 0 {vdd}

* drivers on their own supply, 50 ohm sources
Rc0 c0_src c0_in 50
Rc1 c1_src c1_in 50
Rc2 c2_src c2_in 50
Rc3 c3_src c3_in 50
Rc4 c4_src c4_in 50
Rc5 c5_src c5_in 50
Rbias bias_src bias_in 50
Rsample sample_src sample_in 50
Ron on_src on_in 50
Rzero zero_src zero_in 50
Rone one_src one_in 50
xd0 c0_in code0 vdrv 0 bench_drive
xd1 c1_in code1 vdrv 0 bench_drive
xd2 c2_in code2 vdrv 0 bench_drive
xd3 c3_in code3 vdrv 0 bench_drive
xd4 c4_in code4 vdrv 0 bench_drive
xd5 c5_in code5 vdrv 0 bench_drive
xdbias bias_in bias_en vdrv 0 bench_drive
xdsample sample_in sample vdrv 0 bench_drive
xdon on_in on vdrv 0 bench_drive
xdzero zero_in low vdrv 0 bench_drive
xdone one_in high vdrv 0 bench_drive

* the pulser with DATA low, the counter held in reset and the divider off
xtop vdd 0 iref on low bias_en sample low low high low
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog

* pulse driver input, counter readout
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
.tran 10p 1030n 0 10n
.save v(on) v(outp) v(outn) v(vdd) v(xtop.vbn_h) v(xtop.vbp_h)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pushing.txt v(on) v(outp,outn) v(vdd) v(xtop.vbn_h) v(xtop.vbp_h)
.endc
.end
