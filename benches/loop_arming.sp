* kaytap closed loop from preset, pfd_en released at a chosen point of the period
.include ref.pwl.sp
.include start_point.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/spice/kaytap.sp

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

* preset holds vctl at the minimum-delay end while the line settles from rest. It falls as pfd_en
* rises, arm_phase of a period after the reference edge of cycle arm_cycle, because the
* sequencer changes both on one clk_div edge.
* hold stays low, because the pump's down sink takes about 100 ns to come back from hold.
.param arm_time={(arm_cycle+arm_phase)*loop_period}
vpreset preset_level 0 pwl(0 {vdd} {arm_time} {vdd} {arm_time+20p} 0)
varm arm_level 0 pwl(0 0 {arm_time} 0 {arm_time+20p} {vdd})
xpreset preset_level preset vddb 0 bench_level
xarm arm_level pfd_en vddb 0 bench_level

* IP, interpolator codes at mid-scale
xdut vdd 0 ref band1 band0 pump1 pump0 preset logic_low pfd_en logic_high logic_low logic_low logic_low logic_low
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
let ref_c = v(xdut.ref_c)
let fb_c = v(xdut.fb_c)
let up = v(xdut.up)
let dn = v(xdut.dn)
let armed = v(xdut.xpfd.armed)
let enable = v(pfd_en)
wrdata arming.dat ref_c fb_c up dn armed enable
wrdata loop.dat tap0p tap0n tap4p tap4n vdd idd vctl clk_sample0 clk_sample1 clk_sample2 clk_sample3
.endc
