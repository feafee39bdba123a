* kaytap phase-setting path for the noise bench, included by benches/noise_lock.sp and
* benches/noise_sources.sp: the reference buffer, the line with the dcc closed around tap 0,
* a converter on every tap, the four interpolators at code 8 and the dummy on tap 4, the four
* output buffers into sampling switches, and the top level's estimated wire loads, as in the
* taps testbench. The parameters come from noise_point.sp, which kaytap.noisebench writes.

* supplies
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
xcore vdd 0 pb bias_core

* vctl from the bench's own lock loop, as in the pi testbench: around every edge of tap 0 the
* sign of tap 0 plus the sign of tap 4 is nonzero only while tap 4 lags or leads the inverse of
* tap 0, and the sign of tap 2 gives it the same sense at both edges. It runs from enable on;
* before that, and in the operating point, vctl sits at vstart.
vstart vstart 0 {vstart}
cint vint vstart 10p
rint vint vstart 1e12
bpd vint 0 i=0.5m*u(time-{enable})*(tanh(v(tap0p,tap0n)/5m)+tanh(v(tap4p,tap4n)/5m))*tanh(v(tap2p,tap2n)/5m)
bctl vctls 0 v=max(min(v(vint), {0.65*vdd}), {0.32*vdd})
rctl vctls vctl 1k

* logic levels and the band
vhigh high_level 0 {vdd}
vlow low_level 0 0
xhigh high_level logic_high vddb 0 bench_level
xlow low_level logic_low vddb 0 bench_level
vb1 b1_level 0 {b1*vdd}
vb0 b0_level 0 {b0*vdd}
xb1 b1_level band1 vddb 0 bench_level
xb0 b0_level band0 vddb 0 bench_level

* the reference through 50 ohm and a CMOS buffer, from vref, which each deck gives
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
