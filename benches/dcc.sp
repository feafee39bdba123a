dcc bench: reference buffer, the line with tap 0's and tap 1's real loads, dcc closing the trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ref_buffer.sp
.include ../spice/dcc.sp
.include ../spice/delay_line.sp
.include ../spice/converter.sp
.include ../spice/interpolator.sp
.include drivers.sp

.param vdd=1.8
.param duty=0.5
.param per={1/622e6}
.param tedge=40p
.param vlock=0.84
.param vpreset={0.62*vdd}

* timeline in reference cycles: settle, then with recovery=1 standby, run, preset, run
.param nsettle=80
.param nstart=32
.param recovery=0
.param nstandby=200
.param nrun=60
.param npreset=40
.param tstandby={nsettle*per}
.param texit={tstandby+nstandby*per}
.param tpreset={texit+nrun*per}
.param trelease={tpreset+npreset*per}
.param tstop={recovery > 0.5 ? trelease+nrun*per : tstandby}
* hold rises 16 cycles before standby and falls 72 cycles after it, as the
* sequencer's entry and exit steps do
.param thold={recovery > 0.5 ? tstandby-16*per : tstandby+per}
.param trelhold={texit+72*per}
* the sequencer also holds the dcc through its first preset, four clk_div
* cycles of eight reference cycles, while the line starts, and hold is low
* only for the operating point
.param tstart={nstart*per}
.option method=trap

* supplies and bench bias
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vcorrector vdd_corrector 0 {vdd}
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctlsource vctls 0 pwl(0 {vlock} {tpreset} {vlock} {tpreset+1n} {vpreset} {trelease} {vpreset} {trelease+1n} {vlock})
rctl vctls vctl 1k

* reference and logic levels
vref source 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*per-tedge} {per})
xclock source ref vdd 0 bench_clock
venable level 0 pwl(0 {vdd} {tstandby} {vdd} {tstandby+0.1n} 0 {texit} 0 {texit+0.1n} {vdd})
xenable level line_en vdd 0 bench_level
vhold hold_level 0 pwl(0 0 0.1n 0 0.2n {vdd} {tstart} {vdd} {tstart+0.1n} 0 {thold} 0 {thold+0.1n} {vdd} {trelhold} {vdd} {trelhold+0.1n} 0)
xhold hold_level hold vdd 0 bench_level
vhigh high_level 0 {vdd}
vlow low_level 0 0
xhigh high_level logic_high vdd 0 bench_level
xlow low_level logic_low vdd 0 bench_level

* blocks under test
xbuffer vdd_buffer 0 pb ref line_en 0 0 buffer_trim drivep driven refd refrun ref_buffer
xcorrector vdd_corrector 0 pb line_en hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc
xline vdd vdd 0 drivep driven pb vctl line_en logic_low logic_high trimp trimn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn delay_line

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

* no .ic on the integrator
* Hold is low for the operating point, so the dcc balances the static line
* and integ starts at its no-correction point, wherever that is at the corner.

.csparam tstandby={tstandby}
.csparam texit={texit}
.csparam tpreset={tpreset}
.csparam trelease={trelease}
.csparam tstop={tstop}
.csparam per={per}
.csparam nsettle={nsettle}
.csparam tstart={tstart}
.csparam nrun={nrun}
.csparam recovery={recovery}

.control
set num_threads=1

* One reset comes first: with it the bench held 0.55 GB at tt, without it
* 0.98 GB, with the same figures (runs new-dcc-tt and nr-dcc-tt). Each duty is
* then set on vref with alter and that circuit is kept, and each tran starts
* from its own operating point anyway, with hold low.
reset
option klu
let duties = vector(3)
let duties[0] = 0.48
let duties[1] = 0.50
let duties[2] = 0.52

* vref's own pulse, with only its width set for each duty
let reference = @vref[pulse]
let run = 0
while run < 3
  let d = duties[run]
  let reference[5] = d*reference[6] - reference[3]
  alter @vref[pulse] = reference
  tran 4p $&tstop 0 20p
  echo duty = $&d

  * tap 0's high time minus T/2 cycle by cycle, in three segments
  * The line restarts over a few cycles after standby and preset, so every
  * segment is anchored on a rising crossing three cycles after its start.
  let starts = vector(3)
  let starts[0] = 3*per
  let starts[1] = texit + 3*per
  let starts[2] = trelease + 3*per
  let counts = vector(3)
  let counts[0] = nsettle - 4
  let counts[1] = nrun - 4
  let counts[2] = nrun - 4
  let offsets = vector(3)
  let offsets[0] = 0
  let offsets[1] = nsettle
  let offsets[2] = nsettle + nrun
  let errors = vector(nsettle + 2*nrun)
  let segments = 1
  if recovery > 0.5
    let segments = 3
  end
  let seg = 0
  while seg < segments
    let t0 = starts[seg]
    let off = offsets[seg]
    let count = counts[seg]
    meas tran anchor when v(tap0p)=v(tap0n) rise=1 td=$&t0
    let k = 0
    while k < count
      let tk = anchor + (k - 0.25)*per
      meas tran edge_rise when v(tap0p)=v(tap0n) rise=1 td=$&tk
      meas tran edge_fall when v(tap0p)=v(tap0n) fall=1 td=$&edge_rise
      let errors[off + k] = (edge_fall - edge_rise - per/2)*1e12
      let k = k + 1
    end
    let seg = seg + 1
  end

  * settled error, mean of the last 20 cycles before standby
  let n0 = counts[0]
  let settled = mean(errors[n0 - 20, n0 - 1])
  let tap0_duty_error_ps = abs(settled)
  echo tap0_duty_error_ps = $&tap0_duty_error_ps
  echo tap0_duty_error_signed_ps = $&settled

  * trim move over the last 20 cycles, one-cycle means of the integrator
  * The followers carry about 10 mV of ripple at the reference frequency, and
  * one-cycle means of trimn read up to 0.3 mV apart with the integrator held.
  * The followers are matched and fast, so the integrator moves as the trim does.
  let ta = tstandby - 21*per
  let tb = tstandby - 20*per
  let tc = tstandby - per
  meas tran trim_early avg v(xcorrector.integ) from=$&ta to=$&tb
  meas tran trim_late avg v(xcorrector.integ) from=$&tc to=$&tstandby
  let trim_move_mv = (trim_late - trim_early)*1e3
  echo trim_move_mv = $&trim_move_mv

  * supply currents over the same 20 cycles
  meas tran dcc_supply avg i(vcorrector) from=$&tb to=$&tstandby
  meas tran buffer_supply avg i(vbuffer) from=$&tb to=$&tstandby
  let dcc_ma = -1e3*dcc_supply
  let ref_buffer_ma = -1e3*buffer_supply
  echo dcc_ma = $&dcc_ma
  echo ref_buffer_ma = $&ref_buffer_ma

  * cycles from the start after which every error stays within 1 ps of the
  * settled error, then the same after standby and after preset
  let seg = 0
  while seg < segments
    let off = offsets[seg]
    let count = counts[seg]
    let last = -1
    let k = 0
    while k < count
      if abs(errors[off + k] - settled) > 1
        let last = k
      end
      let k = k + 1
    end
    let cycles = last + 4
    if seg = 0
      echo settle_cycles = $&cycles
    end
    if seg = 1
      let final = mean(errors[off + count - 10, off + count - 1])
      echo standby_recovery_cycles = $&cycles
      echo standby_final_error_ps = $&final
    end
    if seg = 2
      let final = mean(errors[off + count - 10, off + count - 1])
      echo preset_recovery_cycles = $&cycles
      echo preset_final_error_ps = $&final
    end
    let seg = seg + 1
  end

  * held integrator through standby, the follower is off there
  if recovery > 0.5
    let th = tstandby + 20n
    let tx = texit - 1n
    meas tran trim_standby_start find v(xcorrector.integ) at=$&th
    meas tran trim_standby_end find v(xcorrector.integ) at=$&tx
    let trim_standby_drift_mv = (trim_standby_end - trim_standby_start)*1e3
    echo trim_standby_drift_mv = $&trim_standby_drift_mv
  end
  let run = run + 1
end
.endc
.end
