divider ratio and supply power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include drivers.sp
.include ../spice/divider.sp

.param vdd=1.8
.param period=1.608n

vsupply vdd 0 {vdd}

* start selects a supply ramp from 0 V for the power-up run
.param start=1
vdivider vddd 0 pwl(0 {start*vdd} 1n {vdd})

* reference through 50 ohm into a CMOS buffer, as refd
vref source 0 pulse(0 {vdd} 100p 40p 40p {period/2-40p} {period})
xdrive source clk vdd 0 bench_clock

xdut vddd 0 clk vddd clk_div divider

* logic clock input
xload clk_div loadb vdd 0 bench_inv

.control
set num_threads=1
option method=trap
foreach freq 450 622 800
  let per = 1e-6/$freq
  let step = per/50
  let stop = 48*per
  let from = 8*per
  let to = 40*per
  alterparam period=$&per
  reset
  tran $&step $&stop 0 $&step
  meas tran edge_a when v(clk_div)=0.9 rise=2
  meas tran edge_b when v(clk_div)=0.9 rise=5
  meas tran supply_a avg i(vdivider) from=$&from to=$&to
  let ratio = (edge_b-edge_a)/(3*per)
  let power_uw = -supply_a*v(vddd)[0]*1e6
  echo "freq_mhz = $freq"
  print ratio power_uw
end

* power-up from a ramped supply at 622 MHz
alterparam period=1.608n
alterparam start=0
reset
tran 32p 40n 0 32p uic
meas tran edge_a when v(clk_div)=0.9 rise=2
meas tran edge_b when v(clk_div)=0.9 rise=4
let startup_ratio = (edge_b-edge_a)/(2*1.608e-9)
print startup_ratio
.endc
.end
