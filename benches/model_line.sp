* kaytap line delay against vctl, for the sampled model
* kaytap.modelbench runs this deck in ngspice's pipe mode. It stops the transient, sets vctl
* and the band with alter, and resumes, holding each level until the line has settled.
* The taps carry the top level's loads.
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

* vctl level, set by the bench; the RC makes each step a 0.2 ns ramp
vctl vctl_level 0 dc 0
rvctl vctl_level vctl 1k
cvctl vctl 0 0.2p

* line, its bias and the reference path as in the top level
* The dcc is held, so its trim keeps the operating point's value. Running, its loop rings
* with the line's coupling networks for tens of ns after every start and step, tap 0's
* duty swings by up to 190 ps and the line drops tap 4 edges at low swing.
* dcc hold low only for the operating point
* The operating point then balances the dcc on the static line, which puts its
* integrator at the no-correction point. Held from the operating point on, only
* leakage set the integrator, and tap 0 gave no whole cycle.
vdcchold dcc_hold_level 0 pwl(0 0 0.1n 0 0.2n {vdd})
xdcchold dcc_hold_level dcc_hold vddb 0 bench_level
xbias vdd 0 pb bias_core
xrefbuf vdd 0 pb ref logic_high 0 0 buffer_trim drivep driven refd refrun ref_buffer
vbuffertrim buffer_trim 0 {vdd/2}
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

* only the vectors that the bench reads, which saves about 270 MB of the run's 1.2 GB
.save v(tap0p) v(tap0n) v(tap4p) v(tap4n) v(vctl) v(vbn)

.control
set num_threads=1
option method=trap
option klu
set wr_singlescale
set wr_vecnames
.endc
