converter delay over tap swing, common mode and edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include drivers.sp
.include ../spice/converter.sp

.param vdd=1.8
.param cm=0.8
.param swing=0.2
.param edge=200
.param period=1.608n
.param ramp={edge*1e-12/0.6}
.param high={cm+swing/2}
.param low={cm-swing/2}

vsupply vdd 0 {vdd}
vconv vddc 0 {vdd}

* bias from one unit mirror diode
ibias pb 0 10u
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line_en high through a logic driver
venable level 0 {vdd}
xenable level line_en vdd 0 bench_level

* tap with line-like edges and source impedance
* Swing is per side peak to peak, edge is 20 to 80 percent in ps. Each wave
* starts in the middle of a rising edge, so the coupling capacitors start at
* the mean of the tap and only the bias feedback has to settle. Delays are
* read on the eighth cycle, more than ten bias time constants in.
vtapp srcp 0 pwl(0 {cm} {ramp/2} {high} {period/2-ramp/2} {high} {period/2+ramp/2} {low} {period-ramp/2} {low} {period} {cm}) r=0
vtapn srcn 0 pwl(0 {cm} {ramp/2} {low} {period/2-ramp/2} {low} {period/2+ramp/2} {high} {period-ramp/2} {high} {period} {cm}) r=0
rtapp srcp inp 2k
rtapn srcn inn 2k

xdut vddc 0 pb line_en inp inn out converter

* PFD input and wire
cwire out 0 6f
xload1 out loadb vdd 0 bench_inv
xload2 loadb loadc vdd 0 bench_inv

.control
set num_threads=1
option method=trap
let rise_max = 0
let rise_min = 1e6
let missing_edges = 0
let current_max = 0
foreach edgeval 150 300
  foreach cmval 0.55 0.8 1.0
    foreach swval 0.1 0.2 0.4 0.6
      alterparam cm=$cmval
      alterparam swing=$swval
      alterparam edge=$edgeval
      reset
      tran 2p 14.4n 0 2p
      let vd = v(inp)-v(inn)
      let out_rise = -1
      let out_fall = -1
      meas tran in_rise when vd=0 rise=1 from=12.7n to=13.1n
      meas tran in_fall when vd=0 fall=1 from=13.5n to=13.9n
      meas tran out_rise when v(out)=0.9 rise=1 from=12.7n to=13.5n
      meas tran out_fall when v(out)=0.9 fall=1 from=13.6n to=14.4n
      meas tran current_a avg i(vconv) from=11.256n to=12.864n
      let rise_ps = (out_rise-in_rise)*1e12
      let fall_ps = (out_fall-in_fall)*1e12
      * no output edge prints -1 and stays out of the extremes
      let found = 1
      if out_rise < 0
        let found = 0
        let rise_ps = -1
        let missing_edges = missing_edges+1
      end
      if out_fall < 0
        let fall_ps = -1
      end
      let current_ua = -current_a*1e6
      if current_ua > current_max
        let current_max = current_ua
      end
      if found > 0 & rise_ps > rise_max
        let rise_max = rise_ps
      end
      if found > 0 & rise_ps < rise_min
        let rise_min = rise_ps
      end
      echo "rise_ps_e{$edgeval}_cm{$cmval}_sw{$swval} = $&rise_ps"
      echo "fall_ps_e{$edgeval}_cm{$cmval}_sw{$swval} = $&fall_ps"
      echo "current_ua_e{$edgeval}_cm{$cmval}_sw{$swval} = $&current_ua"
    end
  end
end
let rise_spread = rise_max-rise_min
echo "rise_max_ps = $&rise_max"
echo "rise_min_ps = $&rise_min"
echo "rise_spread_ps = $&rise_spread"
echo "missing_edges = $&missing_edges"
echo "current_max_ua = $&current_max"

* standby
alterparam cm=0.8
alterparam swing=0.2
alterparam edge=200
reset
alter venable dc=0
tran 20p 6n 0 20p
meas tran standby_a avg i(vconv) from=2.784n to=6n
meas tran standby_out avg v(out) from=2.784n to=6n
let standby_ua = -standby_a*1e6
echo "standby_ua = $&standby_ua"
echo "standby_out_v = $&standby_out"
.endc
.end
