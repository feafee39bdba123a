* loop bench stand-in, ideal line whose delay follows the start vctl
* The header sets vdd and line_offset, the line delay less half a reference period at 0.9 V
* of vctl; the delay falls 1 ps a mV above it, and vctl sits at the start point.

.include ref.pwl.sp
* the run folder's own start point, not the one beside this deck
.include ./start_point.sp

vsupply vdd 0 {vdd}
rload vdd 0 180
vcontrol control 0 {start_vctl}

* tap 0 from the reference through a real edge
rref ref_source ref 50
cref ref 0 200f
etap0 tap0p 0 ref 0 1
vmid tap0n 0 {vdd/2}

* ideal line of matched delay
tline tap0p 0 line_out 0 z0=50 td={loop_period/2 + line_offset - (start_vctl - 0.9)*1n}
rterm line_out 0 50
etap4 tap4p 0 line_out 0 1
etap4n tap4n 0 tap0n 0 1

* sampling clocks a quarter period apart, clock 2 late by 6 ps
eclk0 clk_sample0 0 tap0p 0 1
tclk1 tap0p 0 clk1_out 0 z0=50 td={loop_period/4}
rclk1 clk1_out 0 50
eclk1 clk_sample1 0 clk1_out 0 1
tclk2 tap0p 0 clk2_out 0 z0=50 td={loop_period/2 + 6p}
rclk2 clk2_out 0 50
eclk2 clk_sample2 0 clk2_out 0 1
tclk3 tap0p 0 clk3_out 0 z0=50 td={3*loop_period/4}
rclk3 clk3_out 0 50
eclk3 clk_sample3 0 clk3_out 0 1

.control
set num_threads=1
tran $&loop_tstep $&loop_tstop
let idd = -i(vsupply)
let vctl = v(control)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tap0p tap0n tap4p tap4n vdd idd vctl clk_sample0 clk_sample1 clk_sample2 clk_sample3
.endc
.end
