* dcc: duty-cycle corrector on tap 0, integrates onto the buffer trim
.subckt dcc vdd vss pb line_en tap0p tap0n trim

* enable complement
xm1 enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xm2 enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* tap 0 low-pass
xr1 tap0p fp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 90 kohm, light load on the tap
xr2 tap0n fn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches xr1
xc1 fp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 18 ns, pole well above the loop crossover
xc2 fn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xc1

* bias from pb
xm3 pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current, 10 uA
xm4 nb enb pbs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ breaks the bias in standby
xm5 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail mirror diode, wide for a low tail saturation voltage
xm6 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off in standby

* input pair
xm7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail, 5 uA a side, left in saturation at a 0.7 V input
xm8 d1 fp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion, low Vgs for the 0.7 V tap common mode
xm9 d2 fn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xm8
xm10 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ load diode, wide for headroom over the pair
xm11 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm10

* output mirrors
* Long output devices set the DC gain, which sets the residual duty error.
xm12 m d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copies the fn side
xm13 m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the sinking half
xm14 trim d1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources the fp side into trim
xm15 trim m vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the fn side from trim

* standby: every mirror gate to its rail, so trim floats on its capacitor
xm16 d1 line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation
xm17 d2 line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation
xm18 m enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation

* integrating capacitor
xc3 trim vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, sets the loop time constant with the pair gm
.ends dcc
