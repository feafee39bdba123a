kaytap behavioural DLL loop at 622 MHz

* Behavioural elements only. Select the run with -D run=settle, arming, bypass or step.

* reference and line
.param per = {1/622e6}
.param tedge = 40p
.param cstage = 10f

* D(vctl) = 452 ps / sqrt(vctl - 0.414 V), 455 ps at 1.4 V, 1540 ps at 0.5 V
.func dline(v) {452p/sqrt(max(v - 0.414, 0.03))}
.func vline(d) {0.414 + (452p/d)**2}

* run settings, changed by the control block
.param dstart = {per/2 + 50p}
.param npreset = 3
.param release = 0.45
.param bypass = 0
.param nstep = 100000
.param tstop = {160*per}

.param vstart = {vline(dstart)}
.param tpreset = {npreset*per}
.param trelease = {tpreset + 20p + release*per}
.param tstep = {nstep*per - per/4}

* reference with a phase step
Vrefa refa 0 PULSE(0 1.8 0 {tedge} {tedge} {per/2 - tedge} {per})
Vrefb refb 0 PULSE(0 1.8 50p {tedge} {tedge} {per/2 - tedge} {per})
Bref ref 0 V = time < {tstep} ? V(refa) : V(refb)

* line
.subckt stage in out vctl
* A ramp charged by a current set from vctl crosses mid-rail one stage delay after the input.
* The clamp keeps each ramp within the rails, so both edges start from the same level.
* The input turns the current over several picoseconds, longer than a time step, to keep step noise out of the delay.
Cramp ramp 0 {cstage}
Bramp 0 ramp I = {0.9*cstage}/(0.25*dline(V(vctl)))
+ * (0.5*(1 + tanh((V(in) - 0.9)/0.2))*min(1, max(0, (1.8 - V(ramp))/0.05))
+  - 0.5*(1 - tanh((V(in) - 0.9)/0.2))*min(1, max(0, V(ramp)/0.05)))
Bout out 0 V = 0.9*(1 + tanh((V(ramp) - 0.9)/0.02))
.ends

Btap0 tap0 0 V = 0.9*(1 + tanh((V(ref) - 0.9)/0.2))
X1 tap0 tap1 vctl stage
X2 tap1 tap2 vctl stage
X3 tap2 tap3 vctl stage
X4 tap3 tap4 vctl stage
Bfb fb 0 V = 1.8 - V(tap4)

* digital inputs
Vhigh high 0 1.8
Vbypass bypass_a 0 {1.8*bypass}
Ven pfd_en 0 PWL(0 0 {trelease} 0 {trelease + 20p} 1.8)
Ain [tap0 fb pfd_en high bypass_a] [ref_d fb_d en_d one_d byp_d] adc
.model adc adc_bridge(in_low = 0.89 in_high = 0.91 rise_delay = 1p fall_delay = 1p)

* arming flop on the falling edge of ref
Arefn ref_d refn_d inv
Aarm en_d refn_d null null armed armed_n dff
Abypn byp_d byp_n inv
Aarm1 [armed byp_n] armed_flop and
Aarm2 [en_d byp_d] armed_direct and
Aarm3 [armed_flop armed_direct] armed_sel or
Adisarm armed_sel disarm inv

* tristate PFD
Aup one_d ref_d null pfd_rst up_d up_n dff
Adn one_d fb_d null pfd_rst dn_d dn_n dff
Aboth [up_d dn_d] both and_reset
Arst [both disarm] pfd_rst or

.model inv d_inverter(rise_delay = 5p fall_delay = 5p)
.model and d_and(rise_delay = 5p fall_delay = 5p)
.model or d_or(rise_delay = 5p fall_delay = 5p)
.model and_reset d_and(rise_delay = 100p fall_delay = 5p)
.model dff d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p ic = 0)

* charge pump and filter
Aout [up_d dn_d] [up dn] dac
.model dac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10p t_fall = 10p)

* The sources lose their current within 0.1 V of either rail, as a real pump would.
Bpump 0 vctl I = 150u*(V(up)*min(1, max(0, (1.8 - V(vctl))/0.1))
+  - V(dn)*min(1, max(0, V(vctl)/0.1)))
Cfilter vctl 0 4p

* The preset switch holds vctl at vstart until tpreset, and sets the operating point.
Bpreset 0 vctl I = time < {tpreset} ? 10m*({vstart} - V(vctl)) : 0

.options method = trap noinit
.tran 0.5p {tstop} 0 1p

.control
set num_threads = 1
if $?run = 0
  set run = settle
end
save ref tap0 tap4 fb vctl up dn
let per = 1/622e6

* run settings
set releases = ( 0.45 )
set cycles = 160
strcmp is_settle $run settle
strcmp is_arming $run arming
strcmp is_bypass $run bypass
strcmp is_step $run step
if $is_settle = 0
  alterparam dstart = 853.86e-12
end
if $is_arming = 0
  alterparam dstart = 455e-12
  set releases = ( 0.1 0.45 0.8 )
  set cycles = 260
end
if $is_bypass = 0
  alterparam dstart = 455e-12
  alterparam bypass = 1
  set releases = ( 0.9 )
  set cycles = 260
end
if $is_step = 0
  alterparam dstart = 803.86e-12
  alterparam nstep = 60
  set cycles = 110
end
let tstop = $cycles*per
alterparam tstop = $&tstop
let ncycle = $cycles - 2

foreach release $releases
  alterparam release = $release
  reset
  tran 0.5p $&tstop 0 1p
  echo
  echo "run $run, pfd_en released at $release T"

* line error and PFD error per reference cycle
  let derr = vector(ncycle)
  let perr = vector(ncycle)
  let k = 1
  while k le ncycle
    let kn = k + 1
    meas tran dk trig v(tap0) val=0.9 rise=$&k targ v(tap4) val=0.9 rise=$&k > /dev/null
    meas tran pk trig v(tap0) val=0.9 rise=$&kn targ v(fb) val=0.9 rise=$&k > /dev/null
    let derr[k-1] = (dk - per/2)*1e12
    let perr[k-1] = pk*1e12
    let k = k + 1
  end

* settling to 1 ps, ncycle + 1 if never
  let settle_cycle = 0
  let k = ncycle
  while k ge 1
    if abs(derr[k-1]) ge 1
      let settle_cycle = k + 1
      break
    end
    let k = k - 1
  end
  let derr_start = derr[0]
  let derr_final = derr[ncycle-1]
  let vctl_final = v(vctl)[length(v(vctl))-1]
  let locked = abs(derr_final) lt 1
  print derr_start derr_final settle_cycle locked vctl_final

* decay ratio from the PFD error between 40 and 2 ps
  if $is_settle = 0
    let sn = 0
    let sk = 0
    let sy = 0
    let skk = 0
    let sky = 0
    let k = 1
    while k le ncycle
      let e = abs(perr[k-1])
      if e lt 40 & e gt 2
        let y = ln(e)
        let sn = sn + 1
        let sk = sk + k
        let sy = sy + y
        let skk = skk + k*k
        let sky = sky + k*y
      end
      let k = k + 1
    end
    let decay_ratio = exp((sn*sky - sk*sy)/(sn*skk - sk*sk))
    let a_measured = 1 - decay_ratio
    let kdl = (per/2)^3/(2*452e-12^2)
    let a_expected = 150e-6*kdl/4e-12
    let fit_cycles = sn
    print decay_ratio a_measured a_expected fit_cycles
  end

* per-cycle errors, every tenth cycle or around the step
  let k = 1
  while k le ncycle
    let show = (k - 10*floor(k/10)) = 0
    if $is_step = 0
      let show = k ge 55 & k le 70
    end
    if show
      let dk = derr[k-1]
      let pk = perr[k-1]
      echo "derr_$&k = $&dk   perr_$&k = $&pk"
    end
    let k = k + 1
  end
end
.endc

.end
