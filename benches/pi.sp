pi: interpolator code sweep at the line's own 622 MHz point, real tap loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include ../spice/delay_line.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/output_buffer.sp
.include drivers.sp

.param vdd=1.8
.param period=1.6077n
.csparam supply={vdd}

* The lock passes run the line in one band with the bench's own loop on vctl,
* from enable on. The sweep pass starts from the vctl found, keeps the loop
* running and steps the code from start on. lead is the delay from the
* reference source to the line's drive, measured in a short run first.
.param bset1=0 bset0=0 vstart={0.475*vdd} enable={4*period} start=1 buffers=0 lead=250p

* supplies, interpolator A and its buffer measured apart
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vsupo vddo 0 {vdd}
vbench vddb 0 {vdd}

* Ideal lock of the line. Around every edge of tap 0 the sign of tap 0 plus the
* sign of tap 4 is nonzero only while tap 4 lags or leads the inverse of tap 0,
* and the sign of tap 2 gives it the same sense at both edges. Its mean follows
* the mean of the rising and falling delays less half the period, as the line
* testbench reads it, and not the swing, and it is quiet at lock. The tap duty
* still moves in these short runs, so one edge alone would lock to it. About
* 9 ns of time constant at 0.9 ns/V of line gain.
vstart vstart 0 {vstart}
cint vint vstart 10p
rint vint vstart 1e12
bpd vint 0 i=0.5m*u(time-{enable})*(tanh(v(tap0p,tap0n)/5m)+tanh(v(tap4p,tap4n)/5m))*tanh(v(tap2p,tap2n)/5m)
bctl vctls 0 v=max(min(v(vint), {0.65*vdd}), {0.32*vdd})
rctl vctls vctl 1k

* band
vb1 lb1 0 {bset1*vdd}
vb0 lb0 0 {bset0*vdd}
xb1 lb1 band1 vddb 0 bench_level
xb0 lb0 band0 vddb 0 bench_level

* The buffers are parked in the lock passes, which need only the taps.
vbuf lbuf 0 {buffers*vdd}
xbuf lbuf buffer_en vddb 0 bench_level

* static levels
vhigh lh 0 {vdd}
xhigh lh logic_high vddb 0 bench_level
vlow ll 0 0
xlow ll logic_low vddb 0 bench_level

* reference through the reference buffer, with the dcc on tap 0, as in the top level
* The drive is held at mid-supply in the operating point. The source rises at
* the start and falls lead plus a quarter period later, so the drive keeps its
* first level for lead and its second for lead plus a quarter period, and its
* running mean has no offset. No coupling capacitor of the line then sees a net
* charge from the start. lead is longer than a quarter period, so a plain
* quarter-period first phase would need an edge before the start. A start
* from rest left the taps' duty ringing by up to hundreds of ps past period 24
* with high resistors and capacitors.
.param first={lead+period/4}
vref refs 0 pwl(0 0 40p {vdd} {first} {vdd} {first+40p} 0 {first+period/2} 0 {first+period/2+40p} {vdd} {first+period} {vdd}) r={first}
.ic v(drivep)={vdd/2} v(driven)={vdd/2}
xclock refs ref vddb 0 bench_clock
xbias vdd 0 pb bias_core
* buffer trim at its no-correction point, a half-vdd divider in the top level
vbuffertrim buffer_trim 0 {vdd/2}
xrefbuf vdd 0 pb ref logic_high 0 0 buffer_trim drivep driven refd refrun ref_buffer
xdcc vdd 0 pb logic_high logic_low tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc
xline vdd vdd 0 drivep driven pb vctl logic_high band1 band0 trimp trimn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn delay_line
* converters, one on every tap
xconv0 vdd 0 pb logic_high tap0p tap0n ref_c converter
xconv1 vdd 0 pb logic_high tap1p tap1n conv1_out converter
xconv2 vdd 0 pb logic_high tap2p tap2n tap2_c converter
xconv3 vdd 0 pb logic_high tap3p tap3n conv3_out converter
xconv4 vdd 0 pb logic_high tap4n tap4p fb_c converter

* Code of interpolator A, a new code every two periods from start on. start falls
* where taps 2 and 3 are both high, so the step does not change the current into
* either output.
vc3 l3 0 pwl(0 0
+ {start+16*period} 0
+ {start+16*period+50p} {vdd})
vc2 l2 0 pwl(0 0
+ {start+8*period} 0
+ {start+8*period+50p} {vdd}
+ {start+16*period} {vdd}
+ {start+16*period+50p} 0
+ {start+24*period} 0
+ {start+24*period+50p} {vdd})
vc1 l1 0 pwl(0 0
+ {start+4*period} 0
+ {start+4*period+50p} {vdd}
+ {start+8*period} {vdd}
+ {start+8*period+50p} 0
+ {start+12*period} 0
+ {start+12*period+50p} {vdd}
+ {start+16*period} {vdd}
+ {start+16*period+50p} 0
+ {start+20*period} 0
+ {start+20*period+50p} {vdd}
+ {start+24*period} {vdd}
+ {start+24*period+50p} 0
+ {start+28*period} 0
+ {start+28*period+50p} {vdd})
vc0 l0 0 pwl(0 0
+ {start+2*period} 0
+ {start+2*period+50p} {vdd}
+ {start+4*period} {vdd}
+ {start+4*period+50p} 0
+ {start+6*period} 0
+ {start+6*period+50p} {vdd}
+ {start+8*period} {vdd}
+ {start+8*period+50p} 0
+ {start+10*period} 0
+ {start+10*period+50p} {vdd}
+ {start+12*period} {vdd}
+ {start+12*period+50p} 0
+ {start+14*period} 0
+ {start+14*period+50p} {vdd}
+ {start+16*period} {vdd}
+ {start+16*period+50p} 0
+ {start+18*period} 0
+ {start+18*period+50p} {vdd}
+ {start+20*period} {vdd}
+ {start+20*period+50p} 0
+ {start+22*period} 0
+ {start+22*period+50p} {vdd}
+ {start+24*period} {vdd}
+ {start+24*period+50p} 0
+ {start+26*period} 0
+ {start+26*period+50p} {vdd}
+ {start+28*period} {vdd}
+ {start+28*period+50p} 0
+ {start+30*period} 0
+ {start+30*period+50p} {vdd})
xl3 l3 c3 vddb 0 bench_level
xl2 l2 c2 vddb 0 bench_level
xl1 l1 c1 vddb 0 bench_level
xl0 l0 c0 vddb 0 bench_level

* Interpolator A is the 90-degree interpolator of the top level, on taps 2 and 3.
* B on taps 3 and 4 at code 0 gives the step after code 15. C takes the place of
* the 270-degree interpolator and of the tap 4 dummy, so every tap carries two
* input pairs as in the top level.
xpi0 vdd 0 pb logic_high tap0p tap0n tap1p tap1n logic_high logic_low logic_low logic_low pi0p pi0n interpolator
xpi2 vdd 0 pb logic_high tap0n tap0p tap1n tap1p logic_high logic_low logic_low logic_low pi2p pi2n interpolator
vsense tap2p tap2sense 0
xpia vdda 0 pb logic_high tap2sense tap2n tap3p tap3n c3 c2 c1 c0 pap pan interpolator
xpib vdd 0 pb logic_high tap3p tap3n tap4p tap4n logic_low logic_low logic_low logic_low pbp pbn interpolator
xpic vdd 0 pb logic_high tap2n tap2p tap4n tap4p logic_low logic_low logic_low logic_low pcp pcn interpolator
xoba vddo 0 pb buffer_en pap pan outa output_buffer
xobb vdd 0 pb buffer_en pbp pbn outb output_buffer
xsa outa 0 bench_sampler
xsb outb 0 bench_sampler

* Two more buffers take copies of A's output about its common mode, at full and
* at 76% of the swing, through A's 4 kohm. They load nothing of the IP.
efullp fullsp 0 vol={(v(pap)+v(pan))/2+(v(pap)-v(pan))/2}
efulln fullsn 0 vol={(v(pap)+v(pan))/2-(v(pap)-v(pan))/2}
esmallp smallsp 0 vol={(v(pap)+v(pan))/2+0.76*(v(pap)-v(pan))/2}
esmalln smallsn 0 vol={(v(pap)+v(pan))/2-0.76*(v(pap)-v(pan))/2}
rfullp fullsp fullp 4k
rfulln fullsn fulln 4k
rsmallp smallsp smallp 4k
rsmalln smallsn smalln 4k
xobfull vdd 0 pb buffer_en fullp fulln outfull output_buffer
xobsmall vdd 0 pb buffer_en smallp smalln outsmall output_buffer
xsfull outfull 0 bench_sampler
xssmall outsmall 0 bench_sampler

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
cw_pi2p pi2p 0 4f
cw_pi2n pi2n 0 4f
cw_pap pap 0 4f
cw_pan pan 0 4f
cw_pbp pbp 0 4f
cw_pbn pbn 0 4f
cw_pcp pcp 0 4f
cw_pcn pcn 0 4f

.control
set num_threads=1

* One reset comes first: with it the bench took 575 s of CPU at tt and held
* 1.1 GB, without it 661 s and 1.7 GB, with the same figures (runs new-pi2-tt
* and nr-pi2-tt, side by side); why was not split. It drops the options set
* before it. Every later pass sets its sources with alter and keeps that
* circuit, and each tran starts from its own operating point and .ic anyway.
reset
option method=trap
option klu

* lead, from the reference source's first edge to the drive's, in a short run
* of band 0
tran 20p 2n
meas tran tdrive when v(drivep)=v(driven) cross=1 td=100p
let lead_measured = tdrive - 20e-12
set lead_used = "$&lead_measured"
let lead_ps = 1e12*lead_measured
echo "drive lead $&lead_ps ps"
setplot const

* reference with the measured lead, the netlist's vref with first moved
* The repeat index stays on the point at first, which r names.
let period = 1.6077e-09
let first = $lead_used + period/4
let wave = vector(14)
let wave[0] = 0
let wave[1] = 0
let wave[2] = 40e-12
let wave[3] = supply
let wave[4] = first
let wave[5] = supply
let wave[6] = first + 40e-12
let wave[7] = 0
let wave[8] = first + period/2
let wave[9] = 0
let wave[10] = first + period/2 + 40e-12
let wave[11] = supply
let wave[12] = first + period
let wave[13] = supply
alter @vref[pwl] = wave
alter @vref[r] = first

* Lock passes: bands in order until the loop holds 804 ps inside the clamp, as
* the band search takes the first band that reaches it. The loop runs from
* period 4 to period 44, and the delay is read in period 41.
alter @vstart[dc] = 0.855
let found = -1
let band = 0
while band < 4
  if found < 0
    let bit1 = floor(band/2)
    let bit0 = band - 2*bit1
    alter @vb1[dc] = bit1*supply
    alter @vb0[dc] = bit0*supply
    tran 50p 70.91n
    let period = 1.6077e-09
    let target = period/2
    let lo = 0.32*v(vdd)[0]
    let hi = 0.65*v(vdd)[0]
    let tap0 = v(tap0p) - v(tap0n)
    let tap2 = v(tap2p) - v(tap2n)
    let tap4 = v(tap4p) - v(tap4n)
    let from = 40*period
    meas tran t0 when tap0=0 rise=1 td=$&from
    meas tran t4 when tap4=0 rise=1 td=$&t0
    meas tran t2 when tap2=0 rise=1 td=$&t0
    meas tran f0 when tap0=0 fall=1 td=$&from
    meas tran f4 when tap4=0 fall=1 td=$&f0
    let held = v(vint)[length(v(vint)) - 1]
    let mean_delay = (t4 - t0 + f4 - f0)/2
    let lock_delay_ps = 1e12*mean_delay
    echo "band $&band: vint $&held V, mean line delay $&lock_delay_ps ps"
    if abs(mean_delay - target) < 10e-12
      if held > lo
        if held < hi
          let found = band
          let vlock = held
          let switch = t2 + 0.5e-9
          let phase = switch - period*floor(switch/period)
          set phase_used = "$&phase"
        end
      end
    end
  end
  let band = band + 1
end
if found < 0
  echo "no band holds 804 ps"
  quit 1
end
let bit1 = floor(found/2)
let bit0 = found - 2*bit1
let codestart = 24*period + $phase_used
set band_used = "$&found"
set vctl_used = "$&vlock"

* Sweep pass: the loop starts from the vctl found and runs from period 4 to the
* end, and the code steps every two periods from period 24 on. Each code is
* read in its second period. The line's mean delay still drifts after period
* 22, by about 27 ps with high resistors and capacitors, which a held vctl
* would leave in the sweep, and the codes load taps 2 and 3 alike, so the loop
* does not see them.
alter @vb1[dc] = bit1*supply
alter @vb0[dc] = bit0*supply
alter @vstart[dc] = $vctl_used
alter @vbuf[dc] = supply

* code bit b toggles every 2^(b+1) periods from codestart on, as the
* netlist's vc sources do from start
let bit = 0
while bit < 4
  let every = 2^(bit + 1)
  let toggles = 16/2^bit - 1
  let code_wave = vector(2 + 4*toggles)
  let code_wave[0] = 0
  let code_wave[1] = 0
  let level = 0
  let j = 1
  while j <= toggles
    let at = codestart + (j*every)*period
    let code_wave[4*j - 2] = at
    let code_wave[4*j - 1] = level*supply
    let level = 1 - level
    let code_wave[4*j] = at + 50e-12
    let code_wave[4*j + 1] = level*supply
    let j = j + 1
  end
  if bit = 0
    alter @vc0[pwl] = code_wave
  end
  if bit = 1
    alter @vc1[pwl] = code_wave
  end
  if bit = 2
    alter @vc2[pwl] = code_wave
  end
  if bit = 3
    alter @vc3[pwl] = code_wave
  end
  let bit = bit + 1
end

* 10 ps steps: the code step is 12.6 ps and DNL needs sub-ps edge times. The
* step control takes far shorter steps on the buffers' edges, and with 10 ps
* the crossings carry no numerical wander into the coupling networks.
tran 10p 96.5n 0 10p
let period = 1.6077e-09
let tap0 = v(tap0p) - v(tap0n)
let tap2 = v(tap2p) - v(tap2n)
let tap3 = v(tap3p) - v(tap3n)
let tap4 = v(tap4p) - v(tap4n)
let pidiff = v(pap) - v(pan)
let fulldiff = v(fullp) - v(fulln)
let smalldiff = v(smallp) - v(smalln)
let half = v(vdd)[0]/2
let t = vector(17)
let spacing = vector(16)
let delays = vector(16)
let k = 0
while k < 16
  * the second period of code k
  let from = 24*period + $phase_used + (2*k + 1)*period
  meas tran tref when tap2=0 rise=1 td=$&from
  meas tran t3 when tap3=0 rise=1 td=$&tref
  meas tran ta when v(outa)=$&half rise=1 td=$&tref
  meas tran tb when v(outb)=$&half rise=1 td=$&tref
  meas tran t0 when tap0=0 rise=1 td=$&from
  meas tran t4 when tap4=0 rise=1 td=$&t0
  meas tran f0 when tap0=0 fall=1 td=$&from
  meas tran f4 when tap4=0 fall=1 td=$&f0
  let t[k] = ta - tb
  let spacing[k] = t3 - tref
  let delays[k] = (t4 - t0 + f4 - f0)/2
  if k = 0
    let code0_offset_ps = 1e12*((tb - t3) - (ta - tref))
    meas tran cross0 when pidiff=0 rise=1 td=$&tref
    meas tran fall0 when v(outa)=$&half fall=1 td=$&ta
    meas tran next0 when v(outa)=$&half rise=1 td=$&fall0
    let duty_error_pct = 100*((fall0 - ta)/(next0 - ta) - 0.5)
    let buffer_delay_ps = 1e12*(ta - cross0)
    let to = from + period
    meas tran supply_a avg i(vsupa) from=$&from to=$&to
    meas tran supply_o avg i(vsupo) from=$&from to=$&to
    meas tran swing2 pp tap2 from=$&from to=$&to
    meas tran swing3 pp tap3 from=$&from to=$&to
    meas tran pispan0 pp pidiff from=$&from to=$&to
  end
  if k = 8
    meas tran cfull when fulldiff=0 rise=1 td=$&tref
    meas tran rfull when v(outfull)=$&half rise=1 td=$&cfull
    meas tran csmall when smalldiff=0 rise=1 td=$&tref
    meas tran rsmall when v(outsmall)=$&half rise=1 td=$&csmall
    let buffer_swing_skew_ps = 1e12*((rsmall - csmall) - (rfull - cfull))
    let to = from + period
    meas tran pispan8 pp pidiff from=$&from to=$&to
  end
  let k = k + 1
end

* Each edge of A is taken against the edge of B in the same period, which
* cancels what the line still moves. B at code 0 is then the 16th step at zero.
let t[16] = 0
let lsb = (t[16] - t[0])/16
let dnl = 0
let inl = 0
let scurve = 0
let k = 0
while k < 16
  let step = abs((t[k+1] - t[k])/lsb - 1)
  if step > dnl
    let dnl = step
  end
  if k < 15
    if step > scurve
      let scurve = step
    end
  end
  let err = abs((t[k] - t[0])/lsb - k)
  if err > inl
    let inl = err
  end
  let k = k + 1
end
let wrap_step_lsb = (t[16] - t[15])/lsb
let lsb_ps = 1e12*lsb
let tap_spacing_ps = 1e12*mean(spacing)
let line_delay_ps = 1e12*mean(delays)
let line_delay_span_ps = 1e12*(vecmax(delays) - vecmin(delays))
let tap2_swing_mv = 1e3*swing2
let tap3_swing_mv = 1e3*swing3
let pi_swing_code0_mv = 1e3*pispan0
let pi_swing_code8_mv = 1e3*pispan8
let pi_current_ua = -1e6*supply_a
let buffer_current_ua = -1e6*supply_o
let k = 0
while k < 17
  let code_ps = 1e12*t[k]
  echo "code $&k: $&code_ps ps against B"
  let k = k + 1
end
echo "band = $band_used"
echo "vctl_v = $vctl_used"
echo "line_delay_ps = $&line_delay_ps"
echo "line_delay_span_ps = $&line_delay_span_ps"
echo "lsb_ps = $&lsb_ps"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "scurve_dnl_lsb = $&scurve"
echo "wrap_step_lsb = $&wrap_step_lsb"
echo "tap_spacing_ps = $&tap_spacing_ps"
echo "code0_offset_ps = $&code0_offset_ps"
echo "tap2_swing_mv = $&tap2_swing_mv"
echo "tap3_swing_mv = $&tap3_swing_mv"
echo "pi_swing_code0_mv = $&pi_swing_code0_mv"
echo "pi_swing_code8_mv = $&pi_swing_code8_mv"
echo "duty_error_pct = $&duty_error_pct"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_swing_skew_ps = $&buffer_swing_skew_ps"
echo "pi_current_ua = $&pi_current_ua"
echo "buffer_current_ua = $&buffer_current_ua"
.endc
.end
