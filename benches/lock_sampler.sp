lock sampler thresholds, window and sticky outside flop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include drivers.sp
.include ../spice/lock_sampler.sp

.param vdd=1.8
.param period=1.608n
.param slip=1p
.param start=-150p
.param edge=40p

vsupply vdd 0 {vdd}
vsampler vdds 0 {vdd}

* fb_c and tap2_c run one slip a cycle slower than ref_c, so their offset
* from ref_c walks from start through zero in steps of slip
vref refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfb fbsrc 0 pulse(0 {vdd} {1n+start} {edge} {edge} {(period+slip)/2-edge} {period+slip})
vtap2 tap2src 0 pulse(0 {vdd} {1n+start} {edge} {edge} {(period+slip)/2-edge} {period+slip})
xrefdrive refsrc ref_c vdd 0 bench_clock
xfbdrive fbsrc fb_c vdd 0 bench_clock
xtap2drive tap2src tap2_c vdd 0 bench_clock

* PFD inputs on ref_c and fb_c
xpfdref ref_c pfdref vdd 0 bench_inv
xpfdfb fb_c pfdfb vdd 0 bench_inv

* outside_clear high for cycles 130 to 140, offset -20 to -10 ps
vclear clearsrc 0 pwl(0 0 210n 0 210.1n {vdd} 226n {vdd} 226.1n 0)
xclear clearsrc outside_clear vdd 0 bench_level

xdut vdds 0 ref_c fb_c tap2_c outside_clear early outside harmonic lock_sampler

* logic synchroniser inputs
xloadearly early loadearly vdd 0 bench_inv
xloadoutside outside loadoutside vdd 0 bench_inv
xloadharmonic harmonic loadharmonic vdd 0 bench_inv

.control
set num_threads=1
option method=trap
* 5 ps steps resolve the 1 ps slip per cycle
tran 5p 485n 0 5p

let per = 1.608e-9
let vhalf = v(vdd)[0]/2
let half = per/2

* early flop
meas tran flip when v(early)=$&vhalf fall=1 td=20n
let from = flip - per
meas tran clock_edge when v(ref_c)=$&vhalf rise=1 td=$&from
let from = clock_edge - half
meas tran data_edge when v(fb_c)=$&vhalf rise=1 td=$&from
let early_50_ps = (data_edge - clock_edge)*1e12 - 0.5

* window flop at ref_c + t_w
meas tran flip when v(xdut.win_early)=$&vhalf fall=1 td=20n
let from = flip - per
meas tran clock_edge when v(ref_c)=$&vhalf rise=1 td=$&from
let from = clock_edge - half
meas tran data_edge when v(fb_c)=$&vhalf rise=1 td=$&from
let window_early_50_ps = (data_edge - clock_edge)*1e12 - 0.5

* window flop at fb_c + t_w
meas tran flip when v(xdut.win_late)=$&vhalf fall=1 td=20n
let from = flip - per
meas tran clock_edge when v(ref_c)=$&vhalf rise=1 td=$&from
let from = clock_edge - half
meas tran data_edge when v(fb_c)=$&vhalf rise=1 td=$&from
let window_late_50_ps = (data_edge - clock_edge)*1e12 - 0.5

* harmonic flop
meas tran flip when v(harmonic)=$&vhalf fall=1 td=20n
let from = flip - per
meas tran clock_edge when v(ref_c)=$&vhalf rise=1 td=$&from
let from = clock_edge - half
meas tran data_edge when v(tap2_c)=$&vhalf rise=1 td=$&from
let harmonic_50_ps = (data_edge - clock_edge)*1e12 - 0.5

let t_w_ps = (window_early_50_ps - window_late_50_ps)/2
let window_center_ps = (window_early_50_ps + window_late_50_ps)/2

* outside: set before the clear, low after it while fb_c is inside
meas tran outside_before max v(outside) from=20n to=205n
meas tran outside_after max v(outside) from=242n to=258n
let outside_set = outside_before gt vhalf
let outside_cleared = outside_after lt vhalf

* outside sets again where fb_c leaves the window
meas tran flip when v(outside)=$&vhalf rise=1 td=230n
let from = flip - per
meas tran clock_edge when v(ref_c)=$&vhalf rise=1 td=$&from
let from = clock_edge - half
meas tran data_edge when v(fb_c)=$&vhalf rise=1 td=$&from
let outside_again_ps = (data_edge - clock_edge)*1e12

meas tran supply avg i(vsampler) from=20n to=480n
let sampler_current_ua = -supply*1e6

print early_50_ps window_early_50_ps window_late_50_ps harmonic_50_ps t_w_ps window_center_ps
print outside_set outside_cleared outside_again_ps sampler_current_ua
.endc
.end
