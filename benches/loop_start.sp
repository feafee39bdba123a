* kaytap line at the loop's corner, delay against vctl in every band
* It stands in for the band search, so the closed loop can start from preset codes
* and a vctl about 50 ps from lock. The taps carry the loads of the top level.
.include $ROOT/benches/drivers.sp
.include ref.pwl.sp

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
xclock ref_source ref vddb 0 bench_clock

* logic levels
vband1 band1_level 0 0
vband0 band0_level 0 0
vlow low_level 0 0
vhigh high_level 0 {vdd}
xband1 band1_level band1 vddb 0 bench_level
xband0 band0_level band0 vddb 0 bench_level
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level

* vctl ramps from the fast end of the window to the slow end
vctl vctl 0 pwl(0 {start_vhigh} {loop_settle} {start_vhigh} {loop_tstop} {start_vlow})

* line, its bias and the reference path as in the top level
xbias vdd 0 pb bias_core

* dcc hold low only for the operating point, so the line runs with its trim
* at the no-correction point
* The operating point then balances the dcc on the static line, which puts its
* integrator at the no-correction point. Held from the operating point on, only
* leakage set the integrator, and tap 0 gave no whole cycle.
vdcchold dcc_hold_level 0 pwl(0 0 0.1n 0 0.2n {vdd})
xdcchold dcc_hold_level dcc_hold vddb 0 bench_level

* buffer trim at its no-correction point, a half-vdd divider in the top level
vbuffertrim buffer_trim 0 {vdd/2}
xrefbuf vdd 0 pb ref logic_high 0 0 buffer_trim drivep driven refd refrun ref_buffer
xdcc vdd 0 pb logic_high dcc_hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc
xline vdd vdd 0 drivep driven pb vctl logic_high band1 band0 trimp trimn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn delay_line
* tap loads of the top level
xconv0 vdd 0 pb logic_high tap0p tap0n ref_c converter
xconv1 vdd 0 pb logic_high tap1p tap1n conv1_out converter
xconv2 vdd 0 pb logic_high tap2p tap2n tap2_c converter
xconv3 vdd 0 pb logic_high tap3p tap3n conv3_out converter
xconv4 vdd 0 pb logic_high tap4n tap4p fb_c converter
xpi0 vdd 0 pb logic_high tap0p tap0n tap1p tap1n logic_high logic_low logic_low logic_low pi0p pi0n interpolator
xpi1 vdd 0 pb logic_high tap2p tap2n tap3p tap3n logic_high logic_low logic_low logic_low pi1p pi1n interpolator
xpi2 vdd 0 pb logic_high tap0n tap0p tap1n tap1p logic_high logic_low logic_low logic_low pi2p pi2n interpolator
xpi3 vdd 0 pb logic_high tap2n tap2p tap3n tap3p logic_high logic_low logic_low logic_low pi3p pi3n interpolator
xpidummy vdd 0 pb logic_high tap4p tap4n tap4n tap4p 0 0 0 0 dummyp dummyn interpolator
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
cw_refc ref_c 0 6f
cw_fbc fb_c 0 6f
cw_tap2c tap2_c 0 6f
cw_conv1 conv1_out 0 3f
cw_conv3 conv3_out 0 3f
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

.param start_vhigh={0.60*vdd} start_vlow={0.35*vdd} loop_settle={15*loop_period}
.csparam vdd_level={vdd}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
let step = loop_period/50
let high = vdd_level

* band 0
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(tap0p)
let tap0n = v(tap0n)
let tap4p = v(tap4p)
let tap4n = v(tap4n)
let control = v(vctl)
wrdata start_band0.dat tap0p tap0n tap4p tap4n control

* band 1
alter vband0 dc = $&high
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(tap0p)
let tap0n = v(tap0n)
let tap4p = v(tap4p)
let tap4n = v(tap4n)
let control = v(vctl)
wrdata start_band1.dat tap0p tap0n tap4p tap4n control

* band 2
alter vband1 dc = $&high
alter vband0 dc = 0
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(tap0p)
let tap0n = v(tap0n)
let tap4p = v(tap4p)
let tap4n = v(tap4n)
let control = v(vctl)
wrdata start_band2.dat tap0p tap0n tap4p tap4n control

* band 3
alter vband0 dc = $&high
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(tap0p)
let tap0n = v(tap0n)
let tap4p = v(tap4p)
let tap4n = v(tap4n)
let control = v(vctl)
wrdata start_band3.dat tap0p tap0n tap4p tap4n control
.endc
