PFD and charge pump: null skew, pump currents, reset pulse, hold leakage, trips
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include drivers.sp

.param vdd=1.8
* vctl window, V_LO and V_HI of the vctl monitor
.param vlo={0.37*vdd} vhi={0.58*vdd}
* null skew point, about the tt lock point at every corner
.param vnull=0.82
.param per=1.608n edge=40p

* converter output stage, wire and lock sampler inputs on each PFD input
.subckt pfd_inputs ref_source fb_source ref_c fb_c vdd vss
xref ref_source ref_x vdd vss bench_clock
xfb fb_source fb_x vdd vss bench_clock
xrefout ref_x ref_c vdd vss bench_inv
xfbout fb_x fb_c vdd vss bench_inv
cw_refc ref_c vss 6f
cw_fbc fb_c vss 6f
xsr1n ref_slow ref_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr1p ref_slow ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr2n ref_fall ref_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2p ref_fall ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf1n fb_early fb_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf1p fb_early fb_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_inputs

* PFD and pump as in the IP, vctl held by the bench
.subckt null_case vdd vss pb hold pump1 pump0 pfd_en vctl skew=0
vref ref_source vss pulse(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
vfb fb_source vss pulse(0 {vdd} {2n-skew} {edge} {edge} {per/2-edge} {per})
xin ref_source fb_source ref_c fb_c vdd vss pfd_inputs
xpfd vdd vss ref_c fb_c pfd_en up upb dn dnb pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
xpump vdd vss pb up upb dn dnb hold pump1 pump0 vctl charge_pump
.ends null_case

vdd vdd 0 {vdd}
xbias vdd 0 pb bias_core

* static logic levels, nominal code 01
vhi_l lhi 0 {vdd}
vlo_l llo 0 0
xc0 lhi pump0 vdd 0 bench_level
xc1 llo pump1 vdd 0 bench_level
xc2 llo hold vdd 0 bench_level
xc3 llo preset vdd 0 bench_level
xc4 lhi holdon vdd 0 bench_level
xc5 llo lowsig vdd 0 bench_level
xc6 lhi highsig vdd 0 bench_level

* null skew: three skews around zero, charge a cycle at each
* The source inverts once more than the clock path, so a pulse edge that
* rises here is a falling edge of ref_c; the later source edge is fb_c's.
ven enin 0 pwl(0 0 3n 0 3.05n {vdd})
xen enin pfd_en vdd 0 bench_level
xnull1 vdd 0 pb hold pump1 pump0 pfd_en vnull1 null_case skew=-10p
xnull2 vdd 0 pb hold pump1 pump0 pfd_en vnull2 null_case skew=0
xnull3 vdd 0 pb hold pump1 pump0 pfd_en vnull3 null_case skew=10p
vnull1 vnull1 0 {vnull}
vnull2 vnull2 0 {vnull}
vnull3 vnull3 0 {vnull}

* pump currents: up only, then down only, at vlo and then at vhi
* Each state lasts 100 ns and only its last 40 ns are averaged, because the
* dummy follower cannot carry a whole pump current for long and its bias
* takes a few tens of ns to recover after each change.
vup upin 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 350n {vdd} 350.05n 0 450n 0 450.05n {vdd})
vdn dnin 0 pwl(0 {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 450n {vdd} 450.05n 0 550n 0 550.05n {vdd})
xu1 upin up1 vdd 0 bench_inv
xu2 up1 upb1 vdd 0 bench_inv
xd1 dnin dn1 vdd 0 bench_inv
xd2 dn1 dnb1 vdd 0 bench_inv
xcp1 vdd 0 pb up1 upb1 dn1 dnb1 hold pump1 pump0 vctl1 charge_pump
xlf1 vdd 0 vctl1 preset loop_filter
vctl1 vctl1 0 pwl(0 {vlo} 300n {vlo} 310n {vhi})

* reset pulse: coincident edges through real clock drivers, first analysis
vref refs 0 pulse(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
xr refs ref_c vdd 0 bench_clock
xf refs fb_c vdd 0 bench_clock
xpfd vdd 0 ref_c fb_c pfd_en up upb dn dnb pfd
xcp2 vdd 0 pb up upb dn dnb hold pump1 pump0 vctl2 charge_pump
vctl2 vctl2 0 {(vlo+vhi)/2}

* hold leakage at vhi, pump and filter, PFD outputs at rest
xcp3 vdd 0 pb lowsig highsig lowsig highsig holdon pump1 pump0 vctl3 charge_pump
xlf3 vdd 0 vctl3 preset loop_filter
vctl3 vctl3 0 {vhi}

.options method=trap
.control
set num_threads=1

* One reset comes first: with it the bench held 0.82 GB at tt, without it
* 1.1 GB, in the same CPU time and with the same figures (runs new-pump-tt and
* nr-pump-tt).
reset
option klu

* null skew, over cycles 7 and 8 after the pumps have settled
tran 1p 16n 0 2p
let half = v(vdd)[0]/2
meas tran sref1 when v(xnull1.ref_c)=half rise=1 from=12.452n
meas tran sfb1 when v(xnull1.fb_c)=half rise=1 from=12.3n
meas tran sref2 when v(xnull2.ref_c)=half rise=1 from=12.452n
meas tran sfb2 when v(xnull2.fb_c)=half rise=1 from=12.3n
meas tran sref3 when v(xnull3.ref_c)=half rise=1 from=12.452n
meas tran sfb3 when v(xnull3.fb_c)=half rise=1 from=12.3n
meas tran q1 integ i(vnull1) from=12.452n to=15.668n
meas tran q2 integ i(vnull2) from=12.452n to=15.668n
meas tran q3 integ i(vnull3) from=12.452n to=15.668n
let s1 = (sfb1-sref1)*1e12
let s2 = (sfb2-sref2)*1e12
let s3 = (sfb3-sref3)*1e12
let c1 = q1*1e15/2
let c2 = q2*1e15/2
let c3 = q3*1e15/2
* least-squares line through the three cases
let sm = (s1+s2+s3)/3
let cm = (c1+c2+c3)/3
let sxy = (s1-sm)*(c1-cm) + (s2-sm)*(c2-cm) + (s3-sm)*(c3-cm)
let sxx = (s1-sm)^2 + (s2-sm)^2 + (s3-sm)^2
let null_slope_fc_per_ps = sxy/sxx
let null_skew_ps = sm - cm/null_slope_fc_per_ps
let null_skew_abs_ps = abs(null_skew_ps)
print s1 s2 s3 c1 c2 c3 null_slope_fc_per_ps null_skew_ps null_skew_abs_ps

* split of the null at the zero-skew case: PFD output delays, the steering
* edges (up against upb, dn against dnb) and the rest, which is the pump's own
meas tran tup when v(xnull2.up)=half rise=1 from=12.452n
meas tran tdn when v(xnull2.dn)=half rise=1 from=12.3n
meas tran tupf when v(xnull2.up)=half fall=1 from=12.452n
meas tran tdnf when v(xnull2.dn)=half fall=1 from=12.3n
meas tran tsu_on when v(xnull2.up)=v(xnull2.upb) cross=1 from=12.452n
meas tran tsu_off when v(xnull2.up)=v(xnull2.upb) cross=2 from=12.452n
meas tran tsd_on when v(xnull2.dn)=v(xnull2.dnb) cross=1 from=12.3n
meas tran tsd_off when v(xnull2.dn)=v(xnull2.dnb) cross=2 from=12.3n
let ref_to_up_ps = (tup-sref2)*1e12
let fb_to_dn_ps = (tdn-sfb2)*1e12
let ref_to_up_fall_ps = (tupf-sref2)*1e12
let ref_to_dn_fall_ps = (tdnf-sref2)*1e12
let split_on_ps = ((tsu_on-sref2) - (tsd_on-sfb2))*1e12
let split_off_ps = (tsu_off-tsd_off)*1e12
let split_pump_ps = null_skew_ps - split_on_ps + split_off_ps
print ref_to_up_ps fb_to_dn_ps ref_to_up_fall_ps ref_to_dn_fall_ps split_on_ps split_off_ps split_pump_ps

* reset pulse, up and dn both above 0.9 V
meas tran tur when v(up)=0.9 rise=1 from=12.452n
meas tran tdr when v(dn)=0.9 rise=1 from=12.452n
meas tran tuf when v(up)=0.9 fall=1 from=12.452n
meas tran tdf when v(dn)=0.9 fall=1 from=12.452n
let reset_ps = (min(tuf, tdf) - max(tur, tdr))*1e12
print reset_ps

* pump currents and hold leakage, clocks stopped
* Each clock's pulse is altered to stay at 0, and the circuit is kept. The
* stopped sources still set a breakpoint at every edge, and each one cuts the
* step, so their period is stretched past the run. The states are flat but for
* the settling after each switch-over, which the step control follows on its
* own, so the step may grow to 200 ps.
let stopped_period = 10e-6
foreach source @vref[pulse] @v.xnull1.vref[pulse] @v.xnull2.vref[pulse] @v.xnull3.vref[pulse] @v.xnull1.vfb[pulse] @v.xnull2.vfb[pulse] @v.xnull3.vfb[pulse]
  let pulse = $source
  let pulse[1] = 0
  let pulse[5] = stopped_period/2 - pulse[3]
  let pulse[6] = stopped_period
  alter $source = pulse
end
tran 20p 560n 0 200p

meas tran iup_lo avg i(vctl1) from=160n to=200n
meas tran idn_lo avg i(vctl1) from=260n to=300n
meas tran iup_hi avg i(vctl1) from=410n to=450n
meas tran idn_hi avg i(vctl1) from=510n to=550n
meas tran ioff_lo avg i(vctl1) from=60n to=100n
meas tran ileak avg i(vctl3) from=100n to=560n


let i_up_lo_ua = iup_lo*1e6
let i_dn_lo_ua = -idn_lo*1e6
let i_up_hi_ua = iup_hi*1e6
let i_dn_hi_ua = -idn_hi*1e6
let i_off_lo_ua = ioff_lo*1e6
let mis_lo = 200*abs(i_up_lo_ua-i_dn_lo_ua)/(i_up_lo_ua+i_dn_lo_ua)
let mis_hi = 200*abs(i_up_hi_ua-i_dn_hi_ua)/(i_up_hi_ua+i_dn_hi_ua)
let pump_mismatch_pct = max(mis_lo, mis_hi)
let hold_leak_out_na = ileak*1e9
let hold_leak_na = abs(hold_leak_out_na)
print i_up_lo_ua i_dn_lo_ua i_up_hi_ua i_dn_hi_ua i_off_lo_ua pump_mismatch_pct hold_leak_na hold_leak_out_na
.endc
.end
