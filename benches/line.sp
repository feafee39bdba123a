* line: delay range, band overlap, gain, tap swings and stage delays of the delay line

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/delay_line.sp
.include ../spice/vctl_monitor.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/dcc.sp

.param vdd=1.8
.param vctl=0.9 b1=0 b0=0 per=1.6n

* supplies, line, replica and tap loads measured apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddt vddt 0 {vdd}

* bias
xcore vddr 0 pb bias_core
xmon vddr 0 pb vctl 0 vddr vhigh vlow vctl_monitor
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

* copy of stage 2's tail at its bias, for the tail margin
* Extraction renames the drawn line's devices, so the margin is read on a
* copy whose drain follows the tail node. Its current comes from the B source.
* A test compares the copy's model and sizes with the tail in the schematic.
btailcopy tailcopy 0 v=v(xdl.xstage2.tail)
xtailcopy tailcopy vbn 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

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

* Every run below changes only source values, set with alter, and keeps the
* circuit built at load, since a reset would expand the kit's subcircuits again
* for each of the bench's twenty-odd runs. Each transient starts from its own
* operating point anyway. With KLU this form took 1080 s of CPU at tt against
* 1254 s with alterparam, reset and Sparse (runs new-line-tt, base-line-tt),
* and the rows moved by 1.3 fs of stage delay and 0.01 % of band overlap.
let vsup = @vdd[dc]

* monitor trips
* The line and its tap loads are unpowered for this sweep, because the whole
* line in a DC sweep needs gmin stepping at every point.
alter vddl dc=0
alter vddt dc=0
dc vctls 0.5 1.2 10m
meas dc trhi when v(vhigh)=0.9 rise=1
meas dc trlo when v(vlow)=0.9 fall=1
set strhi = "$&trhi"
set strlo = "$&trlo"
setplot const
let vtrip_hi = $strhi
let vtrip_lo = $strlo
echo vctl_high_trip_v = $&vtrip_hi
echo vctl_low_trip_v = $&vtrip_lo
alter vddl dc = vsup
alter vddt dc = vsup
destroy all

* The comparators get 20 mV of offset allowance at each end, and every range
* figure is taken inside the trips less that allowance.
let v_offset = 0.02
let vlo = vtrip_lo + v_offset
let vhi = vtrip_hi - v_offset
echo vctl_window_lo_v = $&vlo
echo vctl_window_hi_v = $&vhi

* band ends
* Each band is run at both window edges, the fast end first. Every point runs
* twice, the second time at twice the delay found by the first, so its delay
* is read at a period of twice its own value. The delay is the mean of the
* rising and falling line delays, which cancels the duty error that is still
* settling after ten periods.
let nper = 10

* clock points, as times in periods and edge steps, and levels in vdd
* Only the points of the two pwl clocks change with the period. Their count and
* the third point's place stay, because the pwl repeat start (r) is kept as an
* index into the points, so it follows the third point without an alter.
let clock_per = 0*vector(7)
let clock_per[2] = 0.25
let clock_per[3] = 0.25
let clock_per[4] = 0.75
let clock_per[5] = 0.75
let clock_per[6] = 1.25
let clock_edge = 0*vector(7)
let clock_edge[1] = 20e-12
let clock_edge[2] = -20e-12
let clock_edge[3] = 20e-12
let clock_edge[4] = -20e-12
let clock_edge[5] = 20e-12
let clock_edge[6] = -20e-12
let clock_high = 0*vector(7)
let clock_high[0] = 0.5
let clock_high[1] = 1
let clock_high[2] = 1
let clock_high[5] = 1
let clock_high[6] = 1
let clock_low = 1 - clock_high
let clock_low[0] = 0.5
let pwlp = vector(14)
let pwln = vector(14)
let dx = vector(8)
let vx = vector(8)
let mx = vector(8)
let swx = vector(8)
let rx = vector(8)
let guess = 520e-12
let k = 0
let band = 0
echo band vctl delay_ps > line_curves.txt
while band < 4
  setplot const
  let bit1 = floor(band/2)
  let bit0 = band - 2*bit1
  alter vb1 dc = (1 - bit1)*vsup
  alter vb0 dc = (1 - bit0)*vsup
  let dprev = guess
  let j = 0
  while j < 2
    setplot const
    let vc = vhi - (vhi - vlo)*j
    alter vctls dc = $&vc
    let pass = 0
    while pass < 2
      setplot const
      let pr = 2*dprev
      let tstop = nper*pr
      let tstep = pr/50
      let tm = (nper - 2)*pr
      * The period takes its six printed digits, as a parameter set by text does.
      let per = $&pr
      let clock_time = per*clock_per + clock_edge
      let point = 0
      while point < 7
        let pwlp[2*point] = clock_time[point]
        let pwlp[2*point + 1] = vsup*clock_high[point]
        let pwln[2*point] = clock_time[point]
        let pwln[2*point + 1] = vsup*clock_low[point]
        let point = point + 1
      end
      alter @vclkp[pwl] = pwlp
      alter @vclkn[pwl] = pwln
      tran $&tstep $&tstop
      let x0 = v(t0p) - v(t0n)
      let x1 = v(t1p) - v(t1n)
      let x2 = v(t2p) - v(t2n)
      let x3 = v(t3p) - v(t3n)
      let x4 = v(t4p) - v(t4n)
      meas tran ta when x0=0 rise=1 td=$&const.tm
      meas tran tb when x4=0 rise=1 td=$&ta
      meas tran tc when x0=0 fall=1 td=$&const.tm
      meas tran te when x4=0 fall=1 td=$&tc
      meas tran s0 pp x0 from=$&const.tm to=$&const.tstop
      meas tran s1 pp x1 from=$&const.tm to=$&const.tstop
      meas tran s2 pp x2 from=$&const.tm to=$&const.tstop
      meas tran s3 pp x3 from=$&const.tm to=$&const.tstop
      meas tran s4 pp x4 from=$&const.tm to=$&const.tstop
      let smin = min(min(s1, s2), min(s3, s4))
      let ratio = s4/s0
      let dd = (tb - ta + te - tc)/2
      set sd = "$&dd"
      set ssw = "$&smin"
      set srat = "$&ratio"
      setplot const
      destroy all
      let dprev = $sd
      let pass = pass + 1
    end
    op
    let mg = @m.xtailcopy.msky130_fd_pr__nfet_01v8[vds] - @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat]
    set smg = "$&mg"
    setplot const
    destroy all
    let vx[k] = vc
    let dx[k] = $sd
    let swx[k] = $ssw
    let rx[k] = $srat
    let mx[k] = $smg
    let dps = $sd*1e12
    echo curve band $&band vctl $&vc delay_ps $&dps
    echo $&band $&vc $&dps >> line_curves.txt
    let dprev = 1.8*$sd
    let k = k + 1
    let j = j + 1
  end
  let guess = 1.35*dx[2*band]
  let band = band + 1
end

* per-band ends
setplot const
let d0min = dx[0]*1e12
let d0max = dx[1]*1e12
let d1min = dx[2]*1e12
let d1max = dx[3]*1e12
let d2min = dx[4]*1e12
let d2max = dx[5]*1e12
let d3min = dx[6]*1e12
let d3max = dx[7]*1e12
echo band0_min_ps = $&d0min
echo band0_max_ps = $&d0max
echo band1_min_ps = $&d1min
echo band1_max_ps = $&d1max
echo band2_min_ps = $&d2min
echo band2_max_ps = $&d2max
echo band3_min_ps = $&d3min
echo band3_max_ps = $&d3max
let fmin = 1/(2*dx[7])/1e6
let fmax = 1/(2*dx[0])/1e6
echo ref_min_mhz = $&fmin
echo ref_max_mhz = $&fmax

* overlap of adjacent bands in percent of the delay at the joint
let ov = 1000
let b = 0
while b < 3
  let o = 100*(dx[2*b + 1] - dx[2*b + 2])/dx[2*b + 2]
  if o < ov
    let ov = o
  end
  let b = b + 1
end
echo band_overlap_pct = $&ov
let mgmin = vecmin(mx)*1e3
echo tail_margin_mv = $&mgmin
let swmin = vecmin(swx)
echo tap_swing_min_pp_v = $&swmin

* tap 4 to tap 0 swing at the slow end of every band
let r0 = rx[1]
let r1 = rx[3]
let r2 = rx[5]
let r3 = rx[7]
echo band0_slow_tap4_to_tap0 = $&r0
echo band1_slow_tap4_to_tap0 = $&r1
echo band2_slow_tap4_to_tap0 = $&r2
echo band3_slow_tap4_to_tap0 = $&r3

* 804 ps point in the first band that reaches it, as the band search picks
let target = 804e-12
let bsel = -1
let b = 0
while b < 4
  if bsel < 0
    if dx[2*b + 1] >= target
      if dx[2*b] <= target
        let bsel = b
      end
    end
  end
  let b = b + 1
end
* A line that no band brings to 804 ps has no 622 MHz point, and the exit
* code voids the run in place of spreads read off target.
if bsel < 0
  echo no band reaches 804 ps
  quit 1
end
let bit1 = floor(bsel/2)
let bit0 = bsel - 2*bit1
alter vb1 dc = (1 - bit1)*vsup
alter vb0 dc = (1 - bit0)*vsup

* Regula falsi (Illinois) at the 622 MHz period itself, started from the band
* ends, until a run lands within 3 ps of 804 ps. vctl_622 is then the secant
* step through the last two runs, and K_DL their slope. Over the few mV between
* them the curve is straight to a few hundredths of a ps, so a further run
* would only repeat the final run's first periods.
let va = vhi
let fa = dx[2*bsel] - target
let vb = vlo
let fb = dx[2*bsel + 1] - target
let pr = 2*target
* The period takes its six printed digits, as a parameter set by text does.
let per = $&pr
let clock_time = per*clock_per + clock_edge
let point = 0
while point < 7
  let pwlp[2*point] = clock_time[point]
  let pwlp[2*point + 1] = vsup*clock_high[point]
  let pwln[2*point] = clock_time[point]
  let pwln[2*point + 1] = vsup*clock_low[point]
  let point = point + 1
end
alter @vclkp[pwl] = pwlp
alter @vclkn[pwl] = pwln
let tstop = nper*pr
let tstep = pr/50
let tm = (nper - 2)*pr

* Every run at the 622 MHz period steps at most 10 ps. With the default
* maximum step of tstep (32 ps) the crossings carry numerical noise of a few
* ps, which the coupling networks integrate into a duty wander (6 ps of line
* delay at ff).
let tmax = 10e-12
let vrun = vector(2)
let frun = vector(2)
let side = 0
let it = 0
let done = 0
while done = 0
  setplot const
  let vn = va - fa*(vb - va)/(fb - fa)
  alter vctls dc = $&vn
  tran $&tstep $&tstop 0 $&tmax
  let x0 = v(t0p) - v(t0n)
  let x4 = v(t4p) - v(t4n)
  meas tran ta when x0=0 rise=1 td=$&const.tm
  meas tran tb when x4=0 rise=1 td=$&ta
  meas tran tc when x0=0 fall=1 td=$&const.tm
  meas tran te when x4=0 fall=1 td=$&tc
  let dd = (tb - ta + te - tc)/2
  set sd = "$&dd"
  setplot const
  destroy all
  let fn = $sd - target
  let dps = $sd*1e12
  echo search vctl $&vn delay_ps $&dps
  let vrun[0] = vrun[1]
  let frun[0] = frun[1]
  let vrun[1] = vn
  let frun[1] = fn
  if fn < 0
    let va = vn
    let fa = fn
    if side < 0
      let fb = fb/2
    end
    let side = -1
  else
    let vb = vn
    let fb = fn
    if side > 0
      let fa = fa/2
    end
    let side = 1
  end
  let it = it + 1
  if it > 1
    if abs(fn) < 3e-12
      let done = 1
    end
  end
  if it > 5
    let done = 1
  end
end
echo search_runs = $&it

* A search that ends outside 3 ps would read the spreads off target, so it
* voids the run with a non-zero exit code.
if abs(fn) >= 3e-12
  echo the search for 804 ps ended at $&dps ps after $&it runs
  quit 1
end
let slope = (frun[1] - frun[0])/(vrun[1] - vrun[0])
let vctl_622 = vrun[1] - frun[1]/slope
let kdl = slope*1e9

* taps, stage delays, common mode and currents at the 622 MHz point
* This run is long because the duty error of the chain of coupling capacitors
* rings for about 40 ns after the start, and the mean delay then drifts by a
* few tenths of a ps a period. At tt the spreads read in periods 37 to 40 are
* within 0.02 of those of periods 47 to 50.
setplot const
let nfin = 40
let tstop = nfin*pr
let tm = (nfin - 3)*pr
alter vctls dc = $&vctl_622
tran $&tstep $&tstop 0 $&tmax
let x0 = v(t0p) - v(t0n)
let x1 = v(t1p) - v(t1n)
let x2 = v(t2p) - v(t2n)
let x3 = v(t3p) - v(t3n)
let x4 = v(t4p) - v(t4n)
meas tran r0 when x0=0 rise=1 td=$&const.tm
meas tran r1 when x1=0 rise=1 td=$&r0
meas tran r2 when x2=0 rise=1 td=$&r1
meas tran r3 when x3=0 rise=1 td=$&r2
meas tran r4 when x4=0 rise=1 td=$&r3
meas tran f0 when x0=0 fall=1 td=$&const.tm
meas tran f1 when x1=0 fall=1 td=$&f0
meas tran f2 when x2=0 fall=1 td=$&f1
meas tran f3 when x3=0 fall=1 td=$&f2
meas tran f4 when x4=0 fall=1 td=$&f3
meas tran g0 when x0=0 fall=1 td=$&r0
meas tran s0 pp x0 from=$&const.tm to=$&const.tstop
meas tran s1 pp x1 from=$&const.tm to=$&const.tstop
meas tran s2 pp x2 from=$&const.tm to=$&const.tstop
meas tran s3 pp x3 from=$&const.tm to=$&const.tstop
meas tran s4 pp x4 from=$&const.tm to=$&const.tstop
meas tran cm avg v(t2p) from=$&const.tm to=$&const.tstop
meas tran il avg i(vddl) from=$&const.tm to=$&const.tstop
meas tran ir avg i(vddr) from=$&const.tm to=$&const.tstop
let sw = vector(5)
let sw[0] = s0
let sw[1] = s1
let sw[2] = s2
let sw[3] = s3
let sw[4] = s4
let swspread = 100*vecmax(abs(sw/mean(sw) - 1))
let dl = vector(8)
let dl[0] = (r1 - r0)*1e12
let dl[1] = (f1 - f0)*1e12
let dl[2] = (r2 - r1)*1e12
let dl[3] = (f2 - f1)*1e12
let dl[4] = (r3 - r2)*1e12
let dl[5] = (f3 - f2)*1e12
let dl[6] = (r4 - r3)*1e12
let dl[7] = (f4 - f3)*1e12
let dlspread = vecmax(abs(dl - mean(dl)))
let d1r = dl[0]
let d1f = dl[1]
let d2r = dl[2]
let d2f = dl[3]
let d3r = dl[4]
let d3f = dl[5]
let d4r = dl[6]
let d4f = dl[7]
let d622 = (r4 - r0)*1e12
let d622f = (f4 - f0)*1e12
let high0 = (g0 - r0)*1e12
let iline = -il*1e3
let irep = -ir*1e3
echo band_at_804 = $&bsel
echo vctl_622 = $&vctl_622
echo delay_at_vctl_622_ps = $&d622
echo falling_delay_at_vctl_622_ps = $&d622f
echo k_dl_ns_per_v = $&kdl
echo tap0_swing_pp_v = $&s0
echo tap1_swing_pp_v = $&s1
echo tap2_swing_pp_v = $&s2
echo tap3_swing_pp_v = $&s3
echo tap4_swing_pp_v = $&s4
echo stage1_rise_ps = $&d1r
echo stage1_fall_ps = $&d1f
echo stage2_rise_ps = $&d2r
echo stage2_fall_ps = $&d2f
echo stage3_rise_ps = $&d3r
echo stage3_fall_ps = $&d3f
echo stage4_rise_ps = $&d4r
echo stage4_fall_ps = $&d4f
echo tap_swing_spread_pct = $&swspread
echo stage_delay_spread_ps = $&dlspread
echo tap0_high_ps = $&high0
echo tap_cm_v = $&cm
echo line_current_ma = $&iline
echo replica_core_current_ma = $&irep
.endc
.end
