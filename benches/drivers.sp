* bench drivers and loads
.subckt bench_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* static level through two inverters, as a logic output would drive it
.subckt bench_level level out vdd vss
xa level mid vdd vss bench_inv
xb mid out vdd vss bench_inv
.ends bench_level

* clock source impedance and edges into a CMOS buffer
.subckt bench_clock source out vdd vss
rsource source near 50
xa near mid vdd vss bench_inv
xb mid out vdd vss bench_inv
.ends bench_clock

* sampling switch of one sub-converter
.subckt bench_sampler gate vss
xs vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire gate vss 10f
.ends bench_sampler
