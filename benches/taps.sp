taps: the phase-setting path at the 622 MHz point, dcc closed, every tap loaded as in the top level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include ../spice/delay_line.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/output_buffer.sp
.include drivers.sp

.param vdd=1.8
.param per={1/622e6}
* The extracted line's 622 MHz point at tt lies in band 0 (the model bench's readings: 832.3 ps
* at vctl 0.84 V and 757.7 ps at 0.92 V), where the schematic's lay in band 1 at 0.864 V.
.param vctl=0.870 b1=0 b0=0
.param periods=64

* supplies
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* bias, vctl held through 1 kohm
xcore vdd 0 pb bias_core
vctls vctls 0 {vctl}
rctl vctls vctl 1k

* logic levels
vhigh high_level 0 {vdd}
vlow low_level 0 0
xhigh high_level logic_high vddb 0 bench_level
xlow low_level logic_low vddb 0 bench_level
vb1 b1_level 0 {b1*vdd}
vb0 b0_level 0 {b0*vdd}
xb1 b1_level band1 vddb 0 bench_level
xb0 b0_level band0 vddb 0 bench_level

* reference, 40 ps edges, through 50 ohm and a CMOS buffer
* It starts from mid-supply with a quarter-period first phase, so the
* operating point has the whole path at its trip points and no coupling
* capacitor of the line takes a net charge from the first half cycle.
vref ref_source 0 pwl(0 {vdd/2} 20p {vdd} {per/4-20p} {vdd} {per/4+20p} 0 {3*per/4-20p} 0 {3*per/4+20p} {vdd} {5*per/4-20p} {vdd}) r={per/4-20p}
xclock ref_source ref vddb 0 bench_clock

* reference buffer with its trim at mid-range, as in the top level
xrefbuf vdd 0 pb ref logic_high 0 0 buffer_trim drivep driven refd refrun ref_buffer
xbtrimtop vdd buffer_trim 0 sky130_fd_pr__res_high_po w=0.35 l=220
xbtrimbot buffer_trim 0 0 sky130_fd_pr__res_high_po w=0.35 l=220

* line with the dcc closed around tap 0, hold low
xline vdd vdd 0 drivep driven pb vctl logic_high band1 band0 trimp trimn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn delay_line
xdcc vdd 0 pb logic_high logic_low tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc

* converters, one on every tap, fb_c from tap 4 inverted
xconv0 vdd 0 pb logic_high tap0p tap0n ref_c converter
xconv1 vdd 0 pb logic_high tap1p tap1n conv1_out converter
xconv2 vdd 0 pb logic_high tap2p tap2n tap2_c converter
xconv3 vdd 0 pb logic_high tap3p tap3n conv3_out converter
xconv4 vdd 0 pb logic_high tap4n tap4p fb_c converter

* sampling interpolators at code 8, the dummy on tap 4, buffers into sampling switches
xpi0 vdd 0 pb logic_high tap0p tap0n tap1p tap1n logic_high logic_low logic_low logic_low pi0p pi0n interpolator
xpi1 vdd 0 pb logic_high tap2p tap2n tap3p tap3n logic_high logic_low logic_low logic_low pi1p pi1n interpolator
xpi2 vdd 0 pb logic_high tap0n tap0p tap1n tap1p logic_high logic_low logic_low logic_low pi2p pi2n interpolator
xpi3 vdd 0 pb logic_high tap2n tap2p tap3n tap3p logic_high logic_low logic_low logic_low pi3p pi3n interpolator
xpidummy vdd 0 pb logic_high tap4p tap4n tap4n tap4p logic_low logic_low logic_low logic_low dummyp dummyn interpolator
xbuf0 vdd 0 pb logic_high pi0p pi0n clk_sample0 output_buffer
xbuf1 vdd 0 pb logic_high pi1p pi1n clk_sample1 output_buffer
xbuf2 vdd 0 pb logic_high pi2p pi2n clk_sample2 output_buffer
xbuf3 vdd 0 pb logic_high pi3p pi3n clk_sample3 output_buffer
xsw0 clk_sample0 0 bench_sampler
xsw1 clk_sample1 0 bench_sampler
xsw2 clk_sample2 0 bench_sampler
xsw3 clk_sample3 0 bench_sampler

* PFD and sampler inputs on the converter outputs
xloadref ref_c load_ref vddb 0 bench_inv
xloadfb fb_c load_fb vddb 0 bench_inv
xloadtap2 tap2_c load_tap2 vddb 0 bench_inv

* estimated wire loads of the top level
cw_tap0p tap0p 0 8f
cw_tap0n tap0n 0 8f
cw_tap1p tap1p 0 8f
cw_tap1n tap1n 0 8f
cw_tap2p tap2p 0 8f
cw_tap2n tap2n 0 8f
cw_tap3p tap3p 0 8f
cw_tap3n tap3n 0 8f
cw_tap4p tap4p 0 8f
cw_tap4n tap4n 0 8f
cw_drivep drivep 0 10f
cw_driven driven 0 10f
cw_refc ref_c 0 6f
cw_fbc fb_c 0 6f
cw_tap2c tap2_c 0 6f
cw_conv1 conv1_out 0 3f
cw_conv3 conv3_out 0 3f
cw_pb pb 0 60f
cw_trimp trimp 0 5f
cw_trimn trimn 0 5f
cw_refd refd 0 5f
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

* only the taps and the sampling clocks are kept
.save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n) v(tap4p) v(tap4n)
+ v(clk_sample0) v(clk_sample1) v(clk_sample2) v(clk_sample3)

.csparam per={per}
.csparam periods={periods}
.csparam supply={vdd}

.control
set num_threads=1
option method=trap
option klu

* Steps of at most 20 ps keep numerical noise out of the crossings, which the
* coupling networks would integrate into a duty wander. Samples 1 to 4 read
* the same at 20 ps as at 10 ps within 0.07 ps of spacing error, 0.15 ps of
* tap 0's duty and 0.4 ps of sampling spacing, in 60% of the wall time of
* one-thread runs four side by side (about 185 s against 300 s); at T/50
* (32 ps) tap 0's duty moved by up to 6 ps and the spacing error by up to
* 4 ps (runs taps-step10-tt, taps-step20-tt, taps-step32-tt).
let tstop = periods*per
let tstep = per/50
tran $&tstep $&tstop 0 20p
let x0 = v(tap0p) - v(tap0n)
let x1 = v(tap1p) - v(tap1n)
let x2 = v(tap2p) - v(tap2n)
let x3 = v(tap3p) - v(tap3n)
let x4 = v(tap4p) - v(tap4n)
let s0 = v(clk_sample0)
let s1 = v(clk_sample1)
let s2 = v(clk_sample2)
let s3 = v(clk_sample3)
set wr_singlescale
set wr_vecnames
wrdata taps.dat x0 x1 x2 x3 x4 s0 s1 s2 s3
echo period_s = $&per
echo vdd_v = $&supply
.endc
.end
