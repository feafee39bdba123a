* line: delay range, band overlap, gain and headroom of the delay line

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/replica_bias.sp
.include ../spice/delay_stage.sp
.include ../spice/load_bank.sp
.include ../spice/delay_line.sp

.param vdd=1.8
.param vctl=0.9 b1=0 b0=0 per=1.6n

* supplies, line and replica measured apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}

* bias
xcore vddr 0 pb bias_core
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

* Monitor trips as fractions of vdd, as in vctl_monitor, less the comparator
* offset allowance; every range figure is taken inside this window.
op
let vsup = v(vdd)
set vsup = "$&vsup"
setplot const
let v_lo_frac = 0.37
let v_hi_frac = 0.58
let v_offset = 0.02
let vlo = v_lo_frac*$vsup + v_offset
let vhi = v_hi_frac*$vsup - v_offset
let npts = 7
let vx = vector(4*npts)
let dx = vector(4*npts)
let ilx = vector(4*npts)
let irx = vector(4*npts)
let mx = vector(4*npts)
let cmx = vector(4*npts)
let swx = vector(4*npts)
let guess = vector(4)
let guess[0] = 500e-12
let guess[1] = 700e-12
let guess[2] = 950e-12
let guess[3] = 1300e-12
let k = 0
let band = 0

* sweep, slow end last so each period follows the last delay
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
    let pr = 2*dprev
    let tstop = 8*pr
    let tstep = pr/50
    let tm = 6*pr
    alterparam vctl = $&vc
    alterparam per = $&pr
    reset
    tran $&tstep $&tstop
    let x0 = v(t0p) - v(t0n)
    let x2 = v(t2p) - v(t2n)
    let x4 = v(t4p) - v(t4n)
    meas tran ta when x0=0 rise=1 td=$&const.tm
    meas tran tb when x4=0 rise=1 td=$&ta
    meas tran sw max x2 from=$&const.tm to=$&const.tstop
    meas tran cm avg v(t2p) from=$&const.tm to=$&const.tstop
    meas tran il avg i(vddl) from=$&const.tm to=$&const.tstop
    meas tran ir avg i(vddr) from=$&const.tm to=$&const.tstop
    let dd = tb - ta
    set sd = "$&dd"
    set ssw = "$&sw"
    set scm = "$&cm"
    set sil = "$&il"
    set sir = "$&ir"
    op
    let mg = @m.xdl.xstage2.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdl.xstage2.xm6.msky130_fd_pr__nfet_01v8[vdsat]
    set smg = "$&mg"
    setplot const
    let vx[k] = vc
    let dx[k] = $sd
    let swx[k] = $ssw
    let cmx[k] = $scm
    let ilx[k] = -$sil
    let irx[k] = -$sir
    let mx[k] = $smg
    let dprev = $sd
    let dps = $sd*1e12
    echo curve band $&band vctl $&vc delay_ps $&dps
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

* 804 ps point in the first band that reaches it, as the band search picks
let target = 804e-12
let found = 0
let b = 0
while b < 4
  if found = 0
    if dmax[b] >= target
      if dmin[b] <= target
        let j = 0
        while j < npts - 1
          let da = dx[b*npts + j]
          let db = dx[b*npts + j + 1]
          if da <= target
            if db >= target
              let va = vx[b*npts + j]
              let vb = vx[b*npts + j + 1]
              let vat = va + (vb - va)*(target - da)/(db - da)
              let kdl = (db - da)/(vb - va)*1e9
              let bsel = b
              let ila = ilx[b*npts + j]
              let ilb = ilx[b*npts + j + 1]
              let iline = 1e3*(ila + (ilb - ila)*(target - da)/(db - da))
              let ira = irx[b*npts + j]
              let irep = 1e3*ira
              let cma = cmx[b*npts + j]
              let swa = 2*swx[b*npts + j]
              let found = 1
            end
          end
          let j = j + 1
        end
      end
    end
  end
  let b = b + 1
end
echo band_at_804 = $&bsel
echo vctl_at_804_v = $&vat
echo k_dl_ns_per_v = $&kdl
echo line_current_ma = $&iline
echo replica_core_current_ma = $&irep
echo tap_cm_v = $&cma
echo tap_swing_pp_v = $&swa
let mgmin = vecmin(mx)*1e3
echo tail_margin_mv = $&mgmin
let swmin = 2*vecmin(swx)
echo tap_swing_min_pp_v = $&swmin
echo vctl_window_lo_v = $&vlo
echo vctl_window_hi_v = $&vhi
.endc
.end
