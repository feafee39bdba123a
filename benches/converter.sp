converter delay and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include drivers.sp
.include ../spice/converter.sp

.param vdd=1.8
.param cm=1.0
.param swing=0.15
.param period=1.608n
.param edge=150p

vsupply vdd 0 {vdd}
vconv vddc 0 {vdd}

* bias from one unit mirror diode
ibias pb 0 10u
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line_en high through a logic driver
venable level 0 {vdd}
xenable level line_en vdd 0 bench_level

* tap with line-like edges
vtapp srcp 0 pulse({cm-swing/2} {cm+swing/2} 200p {edge} {edge} {period/2-edge} {period})
vtapn srcn 0 pulse({cm+swing/2} {cm-swing/2} 200p {edge} {edge} {period/2-edge} {period})
rtapp srcp inp 50
rtapn srcn inn 50

xdut vddc 0 pb line_en inp inn out converter

* PFD or flop input
xload1 out loadb vdd 0 bench_inv
xload2 loadb loadc vdd 0 bench_inv

.control
set num_threads=1
option method=trap
foreach cmval 0.8 1.0 1.2
  foreach swval 0.15 0.3 0.5
    alterparam cm=$cmval
    alterparam swing=$swval
    reset
    tran 20p 8n 0 20p
    meas tran in_rise when v(inp)=v(inn) rise=3
    meas tran in_fall when v(inp)=v(inn) fall=3
    meas tran out_rise when v(out)=0.9 rise=3
    meas tran out_fall when v(out)=0.9 fall=3
    meas tran current_a avg i(vconv) from=3.216n to=6.432n
    let rise_ps = (out_rise-in_rise)*1e12
    let fall_ps = (out_fall-in_fall)*1e12
    let current_ua = -current_a*1e6
    echo "cm = $cmval swing = $swval"
    print rise_ps fall_ps current_ua
  end
end
alterparam cm=1.0
alterparam swing=0.3
reset
alter venable dc=0
tran 20p 4n 0 20p
meas tran standby_a avg i(vconv) from=2n to=4n
meas tran standby_out avg v(out) from=2n to=4n
let standby_ua = -standby_a*1e6
print standby_ua standby_out
.endc
.end
