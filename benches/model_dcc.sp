model dcc: recovery of tap 0's duty after a step on the held dcc integrator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include ../spice/delay_stage.sp
.include ../spice/delay_line.sp
.include ../spice/load_bank.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/replica_bias.sp
.include $ROOT/benches/drivers.sp
.include model_dcc_timing.sp

* The dcc bench's front at 50/50: the line in band 1 at 0.84 V with tap 0's
* and tap 1's real loads. The dcc runs from cycle dcc_start, hold rises at
* dcc_hold, a charge pulse on the integrator at dcc_kick moves trim while it
* is held, and hold falls again at dcc_release.
.param vdd=1.8
.param duty=0.5
.param per={1/622e6}
.param tedge=40p
.param vlock=0.84
.param tstart={dcc_start*per}
.param thold={dcc_hold*per}
.param tkick={dcc_kick*per}
.param trelease={dcc_release*per}
.param tstop={dcc_stop*per}
.option method=trap

* supplies and bench bias
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vcorrector vdd_corrector 0 {vdd}
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctlsource vctls 0 {vlock}
rctl vctls vctl 1k

* reference and logic levels
vref source 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*per-tedge} {per})
xclock source ref vdd 0 bench_clock
venable level 0 {vdd}
xenable level line_en vdd 0 bench_level
vhold hold_level 0 pwl(0 0 0.1n 0 0.2n {vdd} {tstart} {vdd} {tstart+0.1n} 0 {thold} 0 {thold+0.1n} {vdd} {trelease} {vdd} {trelease+0.1n} 0)
xhold hold_level hold vdd 0 bench_level
vhigh high_level 0 {vdd}
vlow low_level 0 0
xhigh high_level logic_high vdd 0 bench_level
xlow low_level logic_low vdd 0 bench_level

* blocks under test
xbuffer vdd_buffer 0 pb ref line_en buffer_trim drivep driven refd ref_buffer
xcorrector vdd_corrector 0 pb line_en hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc
xreplica vdd 0 pb vctl line_en vbn replica_bias
xline vdd 0 drivep driven vbn logic_low logic_high tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n line_en trimp trimn delay_line

* tap 0 and tap 1 loads of the top level
xconv0 vdd 0 pb line_en tap0p tap0n ref_c converter
xconv1 vdd 0 pb line_en tap1p tap1n conv1_out converter
xpi0 vdd 0 pb line_en tap0p tap0n tap1p tap1n logic_high logic_low logic_low logic_low pi0p pi0n interpolator
xpi2 vdd 0 pb line_en tap0n tap0p tap1n tap1p logic_high logic_low logic_low logic_low pi2p pi2n interpolator

* taps 2 to 4 as the line's own model of a tap's converter and two
* interpolator pairs, 106 fF in series with 3.45 kohm a side
ctap2p tap2p rtap2p 106f
rtap2p rtap2p 0 3.45k
ctap2n tap2n rtap2n 106f
rtap2n rtap2n 0 3.45k
ctap3p tap3p rtap3p 106f
rtap3p rtap3p 0 3.45k
ctap3n tap3n rtap3n 106f
rtap3n rtap3n 0 3.45k
ctap4p tap4p rtap4p 106f
rtap4p rtap4p 0 3.45k
ctap4n tap4n rtap4n 106f
rtap4n rtap4n 0 3.45k

* wire loads of the top level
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
cw_conv1 conv1_out 0 3f
cw_trimp trimp 0 5f
cw_trimn trimn 0 5f
cw_refd refd 0 5f
cw_pi0p pi0p 0 4f
cw_pi0n pi0n 0 4f
cw_pi2p pi2p 0 4f
cw_pi2n pi2n 0 4f

* ref_c drives the PFD and sampler gates, about 6 fF
cw_refc ref_c 0 6f
cl_refc ref_c 0 6f

* buffer trim at its no-correction point, a half-vdd divider in the top level
vbuffertrim buffer_trim 0 {vdd/2}

* charge step onto the held integrator, dcc_kick_fc over 1 ns
ikick 0 xcorrector.integ pwl(0 0 {tkick} 0 {tkick+0.1n} {dcc_kick_fc*1e-15/1n} {tkick+1n} {dcc_kick_fc*1e-15/1n} {tkick+1.1n} 0)

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p $&tstop 0 20p
wrdata model_dcc.dat v(tap0p) v(tap0n) v(xcorrector.integ)
.endc
