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

vsupply vdd 0 {vdd}
vconv vddc 0 {vdd}

* bias from one unit mirror diode
ibias pb 0 10u
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line_en high through a logic driver
venable level 0 {vdd}
xenable level line_en vdd 0 bench_level

* tap with line-like edges and source impedance
* swing is per side peak to peak, edge is 20 to 80 percent in ps
vtapp srcp 0 pulse({cm-swing/2} {cm+swing/2} 200p {ramp} {ramp} {period/2-ramp} {period})
vtapn srcn 0 pulse({cm+swing/2} {cm-swing/2} 200p {ramp} {ramp} {period/2-ramp} {period})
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
foreach edgeval 150 300
  foreach cmval 0.65 0.8 1.0
    foreach swval 0.1 0.2 0.4 0.6
      alterparam cm=$cmval
      alterparam swing=$swval
      alterparam edge=$edgeval
      reset
      tran 2p 9n 0 2p
      let vd = v(inp)-v(inn)
      let out_rise = -1
      let out_fall = -1
      meas tran in_rise when vd=0 rise=5
      meas tran in_fall when vd=0 fall=5
      meas tran out_rise when v(out)=0.9 rise=5
      meas tran out_fall when v(out)=0.9 fall=5
      meas tran current_a avg i(vconv) from=6n to=7.608n
      let rise_ps = (out_rise-in_rise)*1e12
      let fall_ps = (out_fall-in_fall)*1e12
      * no output edge prints -1
      if out_rise < 0
        let rise_ps = -1
        let missing_edges = missing_edges+1
      end
      if out_fall < 0
        let fall_ps = -1
      end
      let current_ua = -current_a*1e6
      if rise_ps > rise_max
        let rise_max = rise_ps
      end
      if rise_ps > 0 & rise_ps < rise_min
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

* standby
alterparam cm=0.8
alterparam swing=0.2
alterparam edge=200
reset
alter venable dc=0
tran 20p 4n 0 20p
meas tran standby_a avg i(vconv) from=2n to=4n
meas tran standby_out avg v(out) from=2n to=4n
let standby_ua = -standby_a*1e6
echo "standby_ua = $&standby_ua"
echo "standby_out_v = $&standby_out"
.endc
.end
