* line_temp: line delay at a fixed band and vctl, for runs across temperature

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/replica_bias.sp
.include ../spice/delay_stage.sp
.include ../spice/load_bank.sp
.include ../spice/delay_line.sp

.param vdd=1.8
.param vctl=0.858 b1=0 b0=1 per=1.608n

* supplies, line and replica measured apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}

* bias
xcore vddr 0 pb bias_core
xrep vddr 0 pb vctl en vbn replica_bias
vctls vctls 0 {vctl}
rctl vctls vctl 1k

* logic levels through bench inverters
ven enb_s 0 0
xenp en enb_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xenn en enb_s 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vb1 b1n 0 {(1-b1)*vdd}
xb1p band1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb1n band1 b1n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vb0 b0n 0 {(1-b0)*vdd}
xb0p band0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb0n band0 b0n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* complementary clock, 40 ps edges, 50 ohm, two inverters each side
vclkp ckp 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vclkn ckn 0 pulse({vdd} 0 0 40p 40p {per/2-40p} {per})
rclkp ckp ckp1 50
rclkn ckn ckn1 50
xa1p ckp2 ckp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xa1n ckp2 ckp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xa2p inp ckp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xa2n inp ckp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xc1p ckn2 ckn1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xc1n ckn2 ckn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xc2p inn ckn2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xc2n inn ckn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

xdl vddl 0 inp inn vbn band1 band0 t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n delay_line

* Until the interpolator and converter cells exist, each tap side carries two
* W=2 gates (two interpolator pairs), one W=1 gate (converter) and 5 fF of wire.
.subckt tapload a
xg1 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xg2 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xg3 0 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire a 0 5f
.ends tapload
xl0p t0p tapload
xl0n t0n tapload
xl1p t1p tapload
xl1n t1n tapload
xl2p t2p tapload
xl2n t2n tapload
xl3p t3p tapload
xl3n t3n tapload
xl4p t4p tapload
xl4n t4n tapload

.control
set num_threads=1
option method=trap
tran 32p 16.08n
let x0 = v(t0p) - v(t0n)
let x4 = v(t4p) - v(t4n)
meas tran ta when x0=0 rise=1 td=12.8n
meas tran tb when x4=0 rise=1 td=ta
let dps = (tb - ta)*1e12
echo line_delay_ps = $&dps
.endc
.end
