* kaytap closed loop at 622 MHz under supply ripple, every block on transistors
.include ref.pwl.sp
.include start_point.sp
.include ripple.param.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/spice/kaytap.sp

* The IP's supply carries the ripple from time zero, so the operating point sees vdd itself.
* The bench's drivers keep a clean supply of their own.
vsupply vdd 0 sin({vdd} {ripple_amplitude} {ripple_frequency} 0 0 0)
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

* pfd_en low while the line settles from rest, as in the loop bench
varm arm_level 0 pwl(0 0 {loop_arm_time} 0 {loop_arm_time+20p} {vdd})
xarm arm_level pfd_en vddb 0 bench_level

* IP, interpolator codes at mid-scale
xdut vdd 0 ref band1 band0 pump1 pump0 logic_low logic_low pfd_en logic_high logic_low logic_low logic_low logic_low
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

* the filter starts at the bench's start point, the loop's rest or a lock pass's vctl
.ic v(xdut.vctl)={start_vctl}

.save v(xdut.tap0p) v(xdut.tap0n) v(xdut.tap4p) v(xdut.tap4n) v(xdut.vctl) v(vdd) v(clk_sample2)

.control
set num_threads=1
option method=trap
option klu
let step = loop_period/50
tran $&step $&loop_tstop 0 $&loop_max_step
let tap0p = v(xdut.tap0p)
let tap0n = v(xdut.tap0n)
let tap4p = v(xdut.tap4p)
let tap4n = v(xdut.tap4n)
let vctl = v(xdut.vctl)
let clk_sample2 = v(clk_sample2)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat tap0p tap0n tap4p tap4n vdd vctl clk_sample2
.endc
