dcc hold bench: trim held in standby, leakage and droop over 1 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include drivers.sp

.param vdd=1.8
.param vtrim=0.36
.option method=trap

* supplies and bench bias
vdd vdd 0 {vdd}
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* standby, taps parked at their common mode, reference high
vlow low_level 0 0
xenable low_level line_en vdd 0 bench_level
vhigh high_level 0 {vdd}
xhold high_level hold vdd 0 bench_level
vtap tap 0 0.72
vref ref 0 {vdd}

* blocks under test, the integrator held from vtrim, about 0.69 V below the trim it sets
xbuffer vdd 0 pb ref line_en 0 0 buffer_trim outp outn refd refrun ref_buffer
vbuffertrim buffer_trim 0 {vdd/2}
xcorrector vdd 0 pb line_en hold tap tap tap tap tap tap tap tap tap tap trimp trimn dcc
cw_trimp trimp 0 5f
cw_trimn trimn 0 5f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_refd refd 0 5f
.ic v(xcorrector.integ)={vtrim} v(xcorrector.ci)={vtrim}

.control
set num_threads=1
tran 1u 1m 0 2u
meas tran trim_start find v(xcorrector.integ) at=2u
meas tran trim_end find v(xcorrector.integ) at=1m
let trim_droop_mv = (trim_end - trim_start)*1e3
echo trim_droop_mv = $&trim_droop_mv

* equivalent current on the integrator, 2 pF of MIM and about 20 fF of switch and gate
let trim_leak_pa = trim_droop_mv*1e-3*2.02e-12/(1m - 2u)*1e12
echo trim_leak_pa = $&trim_leak_pa
.endc
.end
