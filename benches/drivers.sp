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

* converter output stage, wire and lock sampler inputs on each PFD input
.subckt bench_pfd_inputs ref_source fb_source ref_c fb_c vdd vss
xref ref_source ref_x vdd vss bench_clock
xfb fb_source fb_x vdd vss bench_clock
xrefout ref_x ref_c vdd vss bench_inv
xfbout fb_x fb_c vdd vss bench_inv
cw_refc ref_c vss 6f
cw_fbc fb_c vss 6f
xsr1n ref_slow ref_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr1p ref_slow ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr2n ref_fall ref_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2p ref_fall ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf1n fb_early fb_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf1p fb_early fb_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bench_pfd_inputs
