pi: interpolator code sweep between two adjacent line taps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/replica_bias.sp
.include ../spice/delay_stage.sp
.include ../spice/load_bank.sp
.include ../spice/delay_line.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include ../spice/output_buffer.sp
.include drivers.sp

.param vdd=1.8
.param period=1.6077n
.param vctl=0.822

* supplies, interpolator A and its buffer measured apart
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vsupo vddo 0 {vdd}

* bias, vctl at the typical 622 MHz point of band 1
xcore vdd 0 pb bias_core
xrep vdd 0 pb vctl line_en vbn replica_bias
vctls vctls 0 {vctl}
rctl vctls vctl 1k

* static logic levels
vlen lenl 0 {vdd}
xlen lenl line_en vdd 0 bench_level
vb1 lb1 0 0
xb1 lb1 band1 vdd 0 bench_level
vb0 lb0 0 {vdd}
xb0 lb0 band0 vdd 0 bench_level
vzero lz 0 0
xlz lz cz vdd 0 bench_level

* reference, then a complementary CMOS drive into the line
vrefp refp 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vrefn refn 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
xckp refp ckp vdd 0 bench_clock
xckn refn ckn vdd 0 bench_clock
xdp1p dp1 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1n dp1 ckp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2p inn dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2n inn dp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1p dn1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1n dn1 ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2p inp dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2n inp dn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* line, a converter on every tap
xline vdd 0 inp inn vbn band1 band0 tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n delay_line
xconv0 vdd 0 pb line_en tap0p tap0n ref_c converter
xconv1 vdd 0 pb line_en tap1p tap1n conv1 converter
xconv2 vdd 0 pb line_en tap2p tap2n conv2 converter
xconv3 vdd 0 pb line_en tap3p tap3n conv3 converter
xconv4 vdd 0 pb line_en tap4n tap4p fb_c converter

* Tap 0 comes from the dummy stage, whose full CMOS input gives it a larger
* swing than the other taps, so the sweep runs on taps 1 and 2. The pairs on
* taps 0 and 4 are plain gates.
.subckt pairload a
xg1 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pairload
xl0p tap0p pairload
xl0n tap0n pairload
xl4p tap4p pairload
xl4n tap4n pairload

* code steps every four periods, two to settle and two measured
vc3 l3 0 pwl(0 0 77.1696n 0 77.2196n {vdd})
vc2 l2 0 pwl(0 0 51.4464n 0 51.4964n {vdd} 77.1696n {vdd} 77.2196n 0 102.8928n 0 102.9428n {vdd})
vc1 l1 0 pwl(0 0 38.5848n 0 38.6348n {vdd} 51.4464n {vdd} 51.4964n 0 64.3080n 0 64.3580n {vdd} 77.1696n {vdd} 77.2196n 0 90.0312n 0 90.0812n {vdd} 102.8928n {vdd} 102.9428n 0 115.7544n 0 115.8044n {vdd})
vc0 l0 0 pwl(0 0 32.1540n 0 32.2040n {vdd} 38.5848n {vdd} 38.6348n 0 45.0156n 0 45.0656n {vdd} 51.4464n {vdd} 51.4964n 0 57.8772n 0 57.9272n {vdd} 64.3080n {vdd} 64.3580n 0 70.7388n 0 70.7888n {vdd} 77.1696n {vdd} 77.2196n 0 83.6004n 0 83.6504n {vdd} 90.0312n {vdd} 90.0812n 0 96.4620n 0 96.5120n {vdd} 102.8928n {vdd} 102.9428n 0 109.3236n 0 109.3736n {vdd} 115.7544n {vdd} 115.8044n 0 122.1852n 0 122.2352n {vdd})
xl3 l3 c3 vdd 0 bench_level
xl2 l2 c2 vdd 0 bench_level
xl1 l1 c1 vdd 0 bench_level
xl0 l0 c0 vdd 0 bench_level

* swept interpolator on taps 1 and 2
vsense tap1p tap1sense 0
xpia vdda 0 pb line_en tap1sense tap1n tap2p tap2n c3 c2 c1 c0 pap pan interpolator
xoba vddo 0 pb line_en pap pan outa output_buffer
xsa outa 0 bench_sampler

* wrap interpolator on taps 2 and 3 at code 0
xpib vdd 0 pb line_en tap2p tap2n tap3p tap3n cz cz cz cz pbp pbn interpolator
xobb vdd 0 pb line_en pbp pbn outb output_buffer
xsb outb 0 bench_sampler

* taps 1 and 3 carry two pairs like tap 2
xpic vdd 0 pb line_en tap3p tap3n tap1p tap1n cz cz cz cz pcp pcn interpolator

.control
set num_threads=1
option method=trap
* 4 ps steps: the step is 12.6 ps and DNL needs sub-ps edge times
tran 4p 130.224n 0 4p
let period = 1.6077e-09
let half = v(vdd)[0]/2
let tap1 = v(tap1p) - v(tap1n)
let pidiff = v(pap) - v(pan)
let t = vector(17)
let wrap = vector(32)
let cin = vector(16)

* A against B, two periods a code
let k = 0
while k < 16
  let suma = 0
  let j = 0
  while j < 2
    let base = (16 + 4*k + 1 + j)*period
    meas tran tref when tap1=0 rise=1 td=$&base
    meas tran ta when v(outa)=$&half rise=1 td=$&tref
    meas tran tb when v(outb)=$&half rise=1 td=$&tref
    let suma = suma + ta - tb
    let wrap[2*k + j] = tb - tref
    let j = j + 1
  end
  let t[k] = suma/2

  * charge into interpolator A over a rising edge of tap 1
  let from = tref - period/4
  let to = tref + period/4
  meas tran qin integ i(vsense) from=$&from to=$&to
  meas tran vfrom find v(tap1p) at=$&from
  meas tran vto find v(tap1p) at=$&to
  let cin[k] = qin/(vto - vfrom)
  let k = k + 1
end

* buffer at code 0
let from = (16 + 1)*period
let to = from + period
meas tran cross0 when pidiff=0 rise=1 td=$&from
meas tran rise0 when v(outa)=$&half rise=1 td=$&cross0
meas tran fall0 when v(outa)=$&half fall=1 td=$&rise0
meas tran supply_a avg i(vsupa) from=$&from to=$&to
meas tran supply_o avg i(vsupo) from=$&from to=$&to
meas tran tapswing pp tap1 from=$&from to=$&to
meas tran pispan pp pidiff from=$&from to=$&to
let duty_error_pct = 100*((fall0 - rise0)/period - 0.5)
let buffer_delay_ps = 1e12*(rise0 - cross0)
let pi_current_ua = -1e6*supply_a
let buffer_current_ua = -1e6*supply_o

* Each edge of A is taken against the edge of B in the same period, which
* cancels the slow settling of the line that both see. B at code 0 is then
* the 16th step at zero.
let t[16] = 0
let lsb = (t[16] - t[0])/16
let dnl = 0
let inl = 0
let k = 0
while k < 16
  let step = abs((t[k+1] - t[k])/lsb - 1)
  if step > dnl
    let dnl = step
  end
  let err = abs((t[k] - t[0])/lsb - k)
  if err > inl
    let inl = err
  end
  let k = k + 1
end
let lsb_ps = 1e12*lsb
let code_delay_ps = 1e12*t
let wrap_spread_ps = 1e12*(maximum(wrap) - minimum(wrap))
let cin_min_ff = 1e15*minimum(cin)
let cin_max_ff = 1e15*maximum(cin)
let tap_swing_mv = 1e3*tapswing
let pi_swing_mv = 1e3*pispan
echo code delays in ps
print code_delay_ps[0,16]
echo "lsb_ps = $&lsb_ps"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "wrap_spread_ps = $&wrap_spread_ps"
echo "tap_swing_mv = $&tap_swing_mv"
echo "pi_swing_mv = $&pi_swing_mv"
echo "cin_min_ff = $&cin_min_ff"
echo "cin_max_ff = $&cin_max_ff"
echo "duty_error_pct = $&duty_error_pct"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "pi_current_ua = $&pi_current_ua"
echo "buffer_current_ua = $&buffer_current_ua"
.endc
.end
