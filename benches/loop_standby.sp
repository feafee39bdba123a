* kaytap closed loop through a standby exit at 622 MHz, every block on transistors
.include ref.pwl.sp
.include start_point.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/spice/kaytap.sp

* The start point file sets start_vctl (the locked vctl less the held droop),
* the band and exit_phase, the point of the period at which line_en, pfd_en and
* hold change. The sequencer moves all three on clk_div edges, so they keep one
* phase. Times are in reference cycles, counted as the sequencer counts them.
* The standby pin falls at a quarter of period standby_cycles, while ref is
* high, so the reference buffer lets the divider run from ref's next falling
* edge and the fifth rising edge after it takes clk_div high. The pin's
* synchroniser passes the release to the sequencer two clk_div edges later,
* which puts line_en restart_cycles after the pin's period.
.param standby_cycles=30 restart_cycles=21 exit_cycles=64 release_cycles=8
.param pin_low_time={(standby_cycles+0.25)*loop_period}
.param line_on_time={(standby_cycles+restart_cycles+exit_phase)*loop_period}
.param exit_arm_time={line_on_time+exit_cycles*loop_period}
.param release_time={exit_arm_time+release_cycles*loop_period}
.param stop_time={10.25*loop_period}

* supplies, the IP apart from the bench
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* reference through 50 ohm and a CMOS buffer
xclock ref_source ref vddb 0 bench_clock

* logic outputs held at their run values
vband1 band1_level 0 {start_band1*vdd}
vband0 band0_level 0 {start_band0*vdd}
vpump1 pump1_level 0 0
vpump0 pump0_level 0 {vdd}
vlow low_level 0 0
vhigh high_level 0 {vdd}
xband1 band1_level band1 vddb 0 bench_level
xband0 band0_level band0 vddb 0 bench_level
xpump1 pump1_level pump1 vddb 0 bench_level
xpump0 pump0_level pump0 vddb 0 bench_level
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level

* standby entry and exit
* The operating point is taken with the line running, hold low and pfd_en low,
* as in the loop bench, so the dcc's trim balances on the static line and the
* idle pump biases at its working levels. The pin then rises, hold rises and
* line_en falls, in the sequencer's order, and clock_stop rises a clk_div cycle
* later, as the logic raises it once the sequencer has parked. It rises within
* a period of clk_div's rising edge (at 9.3 periods at tt), so the divider
* parks in its high phase as with the logic. Raised at 8.25 periods it cut a
* low phase short (run relock-timecheck-tt). It falls
* with line_en's rise, on the edge at which the sequencer leaves standby. A
* standby of 1 ms is left to start_vctl, which carries the held filter's droop.
vpin pin_level 0 pwl(0 0 0.05n 0 0.07n {vdd} {pin_low_time} {vdd} {pin_low_time+20p} 0)
vhold hold_level 0 pwl(0 0 0.1n 0 0.12n {vdd} {release_time} {vdd} {release_time+20p} 0)
vline line_level 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0 {line_on_time} 0 {line_on_time+20p} {vdd})
vstop stop_level 0 pwl(0 0 {stop_time} 0 {stop_time+20p} {vdd} {line_on_time} {vdd} {line_on_time+20p} 0)
varm arm_level 0 pwl(0 0 {exit_arm_time} 0 {exit_arm_time+20p} {vdd})
xpin pin_level standby vddb 0 bench_level
xhold hold_level hold vddb 0 bench_level
xline line_level line_en vddb 0 bench_level
xstop stop_level clock_stop vddb 0 bench_level
xarm arm_level pfd_en vddb 0 bench_level

* IP, interpolator codes at mid-scale
xdut vdd 0 ref band1 band0 pump1 pump0 logic_low hold pfd_en line_en logic_low logic_low standby clock_stop
+ logic_high logic_low logic_low logic_low logic_high logic_low logic_low logic_low
+ logic_high logic_low logic_low logic_low logic_high logic_low logic_low logic_low
+ clk_sample0 clk_sample1 clk_sample2 clk_sample3 clk_div vctl_high vctl_low early outside harmonic kaytap

* sampling switches and logic inputs as loads
xload0 clk_sample0 0 bench_sampler
xload1 clk_sample1 0 bench_sampler
xload2 clk_sample2 0 bench_sampler
xload3 clk_sample3 0 bench_sampler
xloaddiv clk_div load_div vddb 0 bench_inv
xloadhigh vctl_high load_high vddb 0 bench_inv
xloadlow vctl_low load_low vddb 0 bench_inv
xloadearly early load_early vddb 0 bench_inv
xloadoutside outside load_outside vddb 0 bench_inv
xloadharmonic harmonic load_harmonic vddb 0 bench_inv

* The bench checks that the run starts at start_vctl, because a failed operating
* point would drop this.
.ic v(xdut.vctl)={start_vctl}

.control
set num_threads=1
option method=trap
let step = loop_period/50
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(xdut.tap0p)
let tap0n = v(xdut.tap0n)
let tap4p = v(xdut.tap4p)
let tap4n = v(xdut.tap4n)
let vctl = v(xdut.vctl)
let idd = -i(vsupply)
let clk_sample0 = v(clk_sample0)
let clk_sample1 = v(clk_sample1)
let clk_sample2 = v(clk_sample2)
let clk_sample3 = v(clk_sample3)
set wr_singlescale
set wr_vecnames
let line_en = v(line_en)
let pfd_en = v(pfd_en)
let hold = v(hold)
let standby = v(standby)
let clock_stop = v(clock_stop)
let clk_div = v(clk_div)
wrdata standby.dat line_en pfd_en hold standby clock_stop clk_div
wrdata loop.dat tap0p tap0n tap4p tap4n vdd idd vctl clk_sample0 clk_sample1 clk_sample2 clk_sample3
.endc
