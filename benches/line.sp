* line: delay range, band overlap, gain, swing and headroom of the delay line

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/replica_bias.sp
.include ../spice/delay_stage.sp
.include ../spice/load_bank.sp
.include ../spice/delay_line.sp
.include ../spice/vctl_monitor.sp

.param vdd=1.8
.param vctl=0.9 b1=0 b0=0 per=1.6n

* supplies, line and replica measured apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}

* bias
xcore vddr 0 pb bias_core
xmon vddr 0 pb vctl 0 vhigh vlow vctl_monitor
xrep vddr 0 pb vctl en vbn replica_bias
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

* complementary clock, 40 ps edges, 50 ohm, two inverters each side
vclkp ckp 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vclkn ckn 0 pulse({vdd} 0 0 40p 40p {per/2-40p} {per})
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

xdl vddl 0 inp inn vbn band1 band0 t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n delay_line

* Until the interpolator and converter cells exist, each tap side carries two
* W=2 gates (two interpolator pairs), one W=1 gate (converter) and 5 fF of wire.
.subckt tapload a
xg1 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xg2 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xg3 0 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire a 0 5f
.ends tapload
xl0p t0p tapload
xl0n t0n tapload
xl1p t1p tapload
xl1n t1n tapload
xl2p t2p tapload
xl2n t2n tapload
xl3p t3p tapload
xl3n t3n tapload
xl4p t4p tapload
xl4n t4n tapload

.control
set num_threads=1
option method=trap

* monitor trips
* The line is unpowered for this sweep, because the whole line in a DC sweep
* needs gmin stepping at every point; the next reset powers it again.
alter vddl dc=0
dc vctls 0.5 1.2 5m
meas dc trhi when v(vhigh)=0.9 rise=1
meas dc trlo when v(vlow)=0.9 fall=1
set strhi = "$&trhi"
set strlo = "$&trlo"
setplot const
let vtrip_hi = $strhi
let vtrip_lo = $strlo
echo vctl_high_trip_v = $&vtrip_hi
echo vctl_low_trip_v = $&vtrip_lo

* The comparators get 20 mV of offset allowance at each end, and every range
* figure is taken inside the trips less that allowance.
let v_offset = 0.02
let vlo = vtrip_lo + v_offset
let vhi = vtrip_hi - v_offset
echo vctl_window_lo_v = $&vlo
echo vctl_window_hi_v = $&vhi

let npts = 9
let vx = vector(4*npts)
let dx = vector(4*npts)
let mx = vector(4*npts)
let swx = vector(4*npts)
let guess = vector(4)
let guess[0] = 500e-12
let guess[1] = 650e-12
let guess[2] = 850e-12
let guess[3] = 1100e-12
let k = 0
let band = 0
echo band vctl delay_ps > line_curves.txt

* Each point runs twice, the second time at twice the delay found by the
* first, so every delay is read at a period of twice its own value.
while band < 4
  setplot const
  let bit1 = floor(band/2)
  let bit0 = band - 2*bit1
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let dprev = guess[band]
  let j = 0
  while j < npts
    setplot const
    let vc = vhi - (vhi - vlo)*j/(npts - 1)
    alterparam vctl = $&vc
    let pass = 0
    while pass < 2
      setplot const
      let pr = 2*dprev
      let tstop = 10*pr
      let tstep = pr/50
      let tm = 8*pr
      alterparam per = $&pr
      reset
      tran $&tstep $&tstop
      let x0 = v(t0p) - v(t0n)
      let x1 = v(t1p) - v(t1n)
      let x2 = v(t2p) - v(t2n)
      let x3 = v(t3p) - v(t3n)
      let x4 = v(t4p) - v(t4n)
      meas tran ta when x0=0 rise=1 td=$&const.tm
      meas tran tb when x4=0 rise=1 td=$&ta
      meas tran s1 pp x1 from=$&const.tm to=$&const.tstop
      meas tran s2 pp x2 from=$&const.tm to=$&const.tstop
      meas tran s3 pp x3 from=$&const.tm to=$&const.tstop
      meas tran s4 pp x4 from=$&const.tm to=$&const.tstop
      let smin = min(min(s1, s2), min(s3, s4))
      let dd = tb - ta
      set sd = "$&dd"
      set ssw = "$&smin"
      setplot const
      let dprev = $sd
      let pass = pass + 1
    end
    op
    let mg = @m.xdl.xstage2.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdl.xstage2.xm6.msky130_fd_pr__nfet_01v8[vdsat]
    set smg = "$&mg"
    setplot const
    let vx[k] = vc
    let dx[k] = $sd
    let swx[k] = $ssw
    let mx[k] = $smg
    let dps = $sd*1e12
    echo curve band $&band vctl $&vc delay_ps $&dps
    echo $&band $&vc $&dps >> line_curves.txt
    let k = k + 1
    let j = j + 1
  end
  let band = band + 1
end

* per-band ends
setplot const
let dmin = vector(4)
let dmax = vector(4)
let b = 0
while b < 4
  let lo = dx[b*npts]
  let hi = dx[b*npts]
  let j = 0
  while j < npts
    let q = dx[b*npts + j]
    if q < lo
      let lo = q
    end
    if q > hi
      let hi = q
    end
    let j = j + 1
  end
  let dmin[b] = lo
  let dmax[b] = hi
  let b = b + 1
end
let d0min = dmin[0]*1e12
let d0max = dmax[0]*1e12
let d1min = dmin[1]*1e12
let d1max = dmax[1]*1e12
let d2min = dmin[2]*1e12
let d2max = dmax[2]*1e12
let d3min = dmin[3]*1e12
let d3max = dmax[3]*1e12
echo band0_min_ps = $&d0min
echo band0_max_ps = $&d0max
echo band1_min_ps = $&d1min
echo band1_max_ps = $&d1max
echo band2_min_ps = $&d2min
echo band2_max_ps = $&d2max
echo band3_min_ps = $&d3min
echo band3_max_ps = $&d3max
let fmin = 1/(2*dmax[3])/1e6
let fmax = 1/(2*dmin[0])/1e6
echo ref_min_mhz = $&fmin
echo ref_max_mhz = $&fmax

* overlap of adjacent bands in percent of the delay at the joint
let ov = 1000
let b = 0
while b < 3
  let o = 100*(dmax[b] - dmin[b+1])/dmin[b+1]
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

* 804 ps point in the first band that reaches it, as the band search picks
let target = 804e-12
let bsel = -1
let b = 0
while b < 4
  if bsel < 0
    if dmax[b] >= target
      if dmin[b] <= target
        let bsel = b
      end
    end
  end
  let b = b + 1
end
let va = vlo
let vb = vhi
let j = 0
while j < npts - 1
  let da = dx[bsel*npts + j]
  let db = dx[bsel*npts + j + 1]
  if da <= target
    if db >= target
      let va = vx[bsel*npts + j]
      let vb = vx[bsel*npts + j + 1]
      let dva = da
      let dvb = db
    end
  end
  let j = j + 1
end

* Regula falsi (Illinois) at the 622 MHz period itself, where the
* self-consistent period is exactly 1.608 ns, then K_DL from 10 mV either side.
let bit1 = floor(bsel/2)
let bit0 = bsel - 2*bit1
alterparam b1 = $&bit1
alterparam b0 = $&bit0
let pr = 2*target
alterparam per = $&pr
let tstop = 10*pr
let tstep = pr/50
let tm = 8*pr
* The delay at 1.608 ns differs from the sweep's own-period value by a few
* ps, so both ends of the bracket are read again at 1.608 ns and moved out
* in 20 mV steps until they straddle 804 ps.
let fa = 1
let fb = -1
let ntry = 0
while fa > 0
  setplot const
  alterparam vctl = $&va
  reset
  tran $&tstep $&tstop
  let x0 = v(t0p) - v(t0n)
  let x4 = v(t4p) - v(t4n)
  meas tran ta when x0=0 rise=1 td=$&const.tm
  meas tran tb when x4=0 rise=1 td=$&ta
  let dd = tb - ta
  set sd = "$&dd"
  setplot const
  let fa = $sd - target
  if fa > 0
    let va = va + 0.02
  end
  let ntry = ntry + 1
  if ntry > 5
    let fa = -1e-12
  end
end
let ntry = 0
while fb < 0
  setplot const
  alterparam vctl = $&vb
  reset
  tran $&tstep $&tstop
  let x0 = v(t0p) - v(t0n)
  let x4 = v(t4p) - v(t4n)
  meas tran ta when x0=0 rise=1 td=$&const.tm
  meas tran tb when x4=0 rise=1 td=$&ta
  let dd = tb - ta
  set sd = "$&dd"
  setplot const
  let fb = $sd - target
  if fb < 0
    let vb = vb - 0.02
  end
  let ntry = ntry + 1
  if ntry > 5
    let fb = 1e-12
  end
end
let side = 0
let it = 0
while it < 6
  setplot const
  let vn = va - fa*(vb - va)/(fb - fa)
  alterparam vctl = $&vn
  reset
  tran $&tstep $&tstop
  let x0 = v(t0p) - v(t0n)
  let x4 = v(t4p) - v(t4n)
  meas tran ta when x0=0 rise=1 td=$&const.tm
  meas tran tb when x4=0 rise=1 td=$&ta
  let dd = tb - ta
  set sd = "$&dd"
  setplot const
  let fn = $sd - target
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
end
let vctl_622 = vn
let vk = vector(2)
let dk = vector(2)
let vk[0] = vctl_622 - 0.01
let vk[1] = vctl_622 + 0.01
let i = 0
while i < 2
  setplot const
  let vq = vk[i]
  alterparam vctl = $&vq
  reset
  tran $&tstep $&tstop
  let x0 = v(t0p) - v(t0n)
  let x4 = v(t4p) - v(t4n)
  meas tran ta when x0=0 rise=1 td=$&const.tm
  meas tran tb when x4=0 rise=1 td=$&ta
  let dd = tb - ta
  set sd = "$&dd"
  setplot const
  let dk[i] = $sd
  let i = i + 1
end
let kdl = (dk[1] - dk[0])/(vk[1] - vk[0])*1e9

* taps, common mode and currents at the 622 MHz point
alterparam vctl = $&vctl_622
reset
tran $&tstep $&tstop
let x0 = v(t0p) - v(t0n)
let x1 = v(t1p) - v(t1n)
let x2 = v(t2p) - v(t2n)
let x3 = v(t3p) - v(t3n)
let x4 = v(t4p) - v(t4n)
meas tran ta when x0=0 rise=1 td=$&const.tm
meas tran tb when x4=0 rise=1 td=$&ta
meas tran s0 pp x0 from=$&const.tm to=$&const.tstop
meas tran s4 pp x4 from=$&const.tm to=$&const.tstop
meas tran cm avg v(t2p) from=$&const.tm to=$&const.tstop
meas tran il avg i(vddl) from=$&const.tm to=$&const.tstop
meas tran ir avg i(vddr) from=$&const.tm to=$&const.tstop
let d622 = (tb - ta)*1e12
let iline = -il*1e3
let irep = -ir*1e3
echo band_at_804 = $&bsel
echo vctl_622 = $&vctl_622
echo delay_at_vctl_622_ps = $&d622
echo k_dl_ns_per_v = $&kdl
echo tap0_swing_pp_v = $&s0
echo tap4_swing_pp_v = $&s4
echo tap_cm_v = $&cm
echo line_current_ma = $&iline
echo replica_core_current_ma = $&irep
.endc
.end
