dcc bench: reference buffer, dummy stage and duty-cycle corrector closing the trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include ../spice/delay_stage.sp
.include drivers.sp

.param vdd=1.8
.param duty=0.48
.param per={1/622e6}
.param tedge=40p
.param tsettle=1.5u
.param thold=1u
.option method=trap

* supplies and bench bias
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vcorrector vdd_corrector 0 {vdd}
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdd vbn 300u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference, then standby after settling
vref source 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*per-tedge} {per})
xclk source ref vdd 0 bench_clock
venable level 0 pwl(0 {vdd} {tsettle+50n} {vdd} {tsettle+50.1n} 0)
xenable level line_en vdd 0 bench_level

* blocks under test
xbuffer vdd_buffer 0 pb ref line_en trim outp outn refd ref_buffer
xcorrector vdd_corrector 0 pb line_en tap0p tap0n trim dcc

* dummy stage and what tap 0 drives
xdummy vdd 0 outp outn tap0p tap0n vbn delay_stage
xstage1 vdd 0 tap0p tap0n tap1p tap1n vbn delay_stage
xstage2 vdd 0 tap1p tap1n tap2p tap2n vbn delay_stage
ctap0p tap0p 0 30f
ctap0n tap0n 0 30f
ctap1p tap1p 0 30f
ctap1n tap1n 0 30f
cdivider refd 0 5f

* start trim near its typical value instead of at a rail
.ic v(trim)=0.9

* window before standby
.meas tran trim_v avg v(trim) from={tsettle-33*per} to={tsettle}
.meas tran ref_buffer_ma avg par('-1e3*i(vbuffer)') from={tsettle-33*per} to={tsettle}
.meas tran dcc_ma avg par('-1e3*i(vcorrector)') from={tsettle-33*per} to={tsettle}

.csparam window_start={tsettle-33*per}
.csparam hold_start={tsettle+100n}
.csparam hold_end={tsettle+thold+100n}

.control
set num_threads=1
tran 32p 2.7u 0 32p

* tap 0 high time, mean over 32 cycles before standby
let t0 = window_start
meas tran rise_first when v(tap0p)=v(tap0n) rise=1 td=$&t0
meas tran rise_last when v(tap0p)=v(tap0n) rise=33 td=$&t0
let period = (rise_last - rise_first)/32
let high = 0
let k = 1
while k <= 32
  meas tran edge_rise when v(tap0p)=v(tap0n) rise=$&k td=$&t0
  meas tran edge_fall when v(tap0p)=v(tap0n) fall=1 td=$&edge_rise
  let high = high + (edge_fall - edge_rise)
  let k = k + 1
end
let tap0_duty_error_ps = (high/32 - period/2)*1e12
echo tap0_duty_error_ps = $&tap0_duty_error_ps

* trim drift through standby
meas tran trim_hold_start find v(trim) at=$&hold_start
meas tran trim_hold_end find v(trim) at=$&hold_end
let trim_hold_drift_mv = (trim_hold_end - trim_hold_start)*1e3
echo trim_hold_drift_mv = $&trim_hold_drift_mv
.endc
.end
