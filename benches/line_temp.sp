* line_temp: line delay at a fixed band and vctl, for runs across temperature

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/delay_line.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/dcc.sp

.param vdd=1.8
.param vctl=0.8645 b1=0 b0=1 per=1.608n

* supplies, line, replica and tap loads measured apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddt vddt 0 {vdd}

* bias
xcore vddr 0 pb bias_core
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

* interpolator codes at mid scale, as in lock
vcode hi 0 {vdd}

* complementary clock, 40 ps edges, 50 ohm, two inverters each side
* The clock starts from mid-supply, so both chains sit at the same level in the
* operating point, and with a quarter-period first phase, so no coupling
* capacitor of the line is kicked by the first half cycle. Either kick makes
* the duty of the taps ring for tens of nanoseconds.
vclkp ckp 0 pwl(0 {vdd/2} 20p {vdd} {per/4-20p} {vdd} {per/4+20p} 0 {3*per/4-20p} 0 {3*per/4+20p} {vdd} {5*per/4-20p} {vdd}) r={per/4-20p}
vclkn ckn 0 pwl(0 {vdd/2} 20p 0 {per/4-20p} 0 {per/4+20p} {vdd} {3*per/4-20p} {vdd} {3*per/4+20p} 0 {5*per/4-20p} 0) r={per/4-20p}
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

xdl vddl vddr 0 inp inn pb vctl en band1 band0 lastbias lastbias t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vbn delay_line
* last dummy stage biased at the line's own 0.58 vdd
* The dcc trims these two gates in the top level. Here its trim is left
* unconnected, so the line is measured without duty correction.
xlastbiastop vddl lastbias 0 sky130_fd_pr__res_high_po w=0.35 l=82
xlastbiasbot lastbias 0 0 sky130_fd_pr__res_high_po w=0.35 l=113

* tap loads as in the top level
* Every tap carries a converter and two interpolator pairs, tap 4 through the
* dummy interpolator, and tap 0 the dcc input. The sampling buffers behind the
* interpolators are left out, being two stages away from the taps.
xdcc vddt 0 pb en 0 t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n trimp trimn dcc
xconv0 vddt 0 pb en t0p t0n ref_c converter
xconv1 vddt 0 pb en t1p t1n conv1_out converter
xconv2 vddt 0 pb en t2p t2n tap2_c converter
xconv3 vddt 0 pb en t3p t3n conv3_out converter
xconv4 vddt 0 pb en t4n t4p fb_c converter
xpi0 vddt 0 pb en t0p t0n t1p t1n hi 0 0 0 pi0p pi0n interpolator
xpi1 vddt 0 pb en t2p t2n t3p t3n hi 0 0 0 pi1p pi1n interpolator
xpi2 vddt 0 pb en t0n t0p t1n t1p hi 0 0 0 pi2p pi2n interpolator
xpi3 vddt 0 pb en t2n t2p t3n t3p hi 0 0 0 pi3p pi3n interpolator
xpidummy vddt 0 pb en t4p t4n t4n t4p 0 0 0 0 dummyp dummyn interpolator

* estimated wire loads of the top level
cw_tap0p t0p 0 8f
cw_tap0n t0n 0 8f
cw_tap1p t1p 0 8f
cw_tap1n t1n 0 8f
cw_tap2p t2p 0 8f
cw_tap2n t2n 0 8f
cw_tap3p t3p 0 8f
cw_tap3n t3n 0 8f
cw_tap4p t4p 0 8f
cw_tap4n t4n 0 8f
cw_refc ref_c 0 6f
cw_fbc fb_c 0 6f
cw_tap2c tap2_c 0 6f
cw_conv1 conv1_out 0 3f
cw_conv3 conv3_out 0 3f
cw_trimp trimp 0 5f
cw_trimn trimn 0 5f
cw_pi0p pi0p 0 4f
cw_pi0n pi0n 0 4f
cw_pi1p pi1p 0 4f
cw_pi1n pi1n 0 4f
cw_pi2p pi2p 0 4f
cw_pi2n pi2n 0 4f
cw_pi3p pi3p 0 4f
cw_pi3n pi3n 0 4f
cw_dummyp dummyp 0 4f
cw_dummyn dummyn 0 4f

.control
set num_threads=1
option method=trap
option klu

* The duty of the taps settles within about 70 ns, so the delay is read in
* the last periods of 50. Steps of at most 10 ps keep numerical noise out of
* the crossings, as in the line testbench.
tran 32.16p 80.4n 0 10p
let x0 = v(t0p) - v(t0n)
let x4 = v(t4p) - v(t4n)
meas tran ta when x0=0 rise=1 td=75.576n
meas tran tb when x4=0 rise=1 td=ta
meas tran tc when x0=0 fall=1 td=75.576n
meas tran te when x4=0 fall=1 td=tc
let dps = (tb - ta)*1e12
let dfps = (te - tc)*1e12
echo line_delay_ps = $&dps
echo line_delay_fall_ps = $&dfps
.endc
.end
