* osc_core swing: channel bias at I_dac, 100 fF per side, one pulse with DATA high
.include $ROOT/benches/bench_lib.spice

.param vdd=1.8 idac=128u
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}

* PMOS mirror fed from an ideal reference on its own supply
.subckt swing_source OUT VDD VREF VSS iset=20u
Iset gate VSS {iset}
XPD gate gate VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XPM OUT gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
.ends

* held bias as the DAC makes it: four I_dac into three tail fingers, I_dac out of one load
* replica, 100 uA into one buffer tail finger; the hold capacitors are 8 pF
xsrcn vbn vdd vref 0 swing_source iset={4 * idac}
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsrcp sink vdd vref 0 swing_source iset={idac}
XSD sink sink 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=5 ad=0.725 as=0.87 pd=6.45 ps=7.74
XSM vbp sink 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=5 ad=0.725 as=0.87 pd=6.45 ps=7.74
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsrcx vbx vdd vref 0 swing_source iset=100u
XDX vbx vbx 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Choldn vbn 0 8p
Choldp vbp 0 8p
Choldx vbx 0 8p

* controls: TAIL_EN, then GATE 0.2 ns later; output enabled, DATA high
Vtail tail_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vgate gate_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
Vgateb gateb_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
Vouten outen_src 0 {vdd}
Vdata data_src 0 {vdd}
Rtail tail_src tail_in 50
Rgate gate_src gate_in 50
Rgateb gateb_src gateb_in 50
Routen outen_src outen_in 50
Rdata data_src data_in 50
xdtail tail_in tail_en vdrv 0 bench_drive
xdgate gate_in gate vdrv 0 bench_drive
xdgateb gateb_in gateb vdrv 0 bench_drive
xdouten outen_in out_en vdrv 0 bench_drive
xddata data_in data vdrv 0 bench_drive

xdut outp outn tapp tapn data gate gateb gate tail_en out_en vbn vbp vbx vdd 0 osc_core
Cloadp outp 0 100f
Cloadn outn 0 100f
Ctapp tapp 0 20f
Ctapn tapn 0 20f

.tran 5p 4.5n
.meas tran swing_vpp pp par('v(outp)-v(outn)') from=2.5n to=4.5n
.control
set num_threads=1
run
.endc
.end
