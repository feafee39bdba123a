* dcc: limits tap 0 and integrates its crossing duty onto the last dummy stage's gate bias

* First limiter stage. Every tap carries one, so the taps see equal loads.
.subckt dcc_input vdd vss pb enb inp inn outp outn
xm1 src pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xm2 tail enb src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xm3 outn inp tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet pair suits the 0.45 to 0.8 V tap common mode, short for gain at about 8 fF a tap side
xm4 outp inn tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm3
xr1 outp vss vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm, 0.4 V at the full tail
xr2 outn vss vss sky130_fd_pr__res_high_po w=0.35 l=22 $ matches xr1
.ends dcc_input

.subckt dcc vdd vss pb line_en hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn

* enable complement
xm1 enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xm2 enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* connect the integrator only with line_en high and hold low
* hold rises before line_en falls and falls well after it rises, so trim is
* frozen while the line stops and restarts.
xm24 runx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor stack
xm25 run hold runx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor stack
xm26 run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xm27 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xm28 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xm29 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* limiter on tap 0, equal input loads on taps 1 to 4
xin0 vdd vss pb enb tap0p tap0n o1p o1n dcc_input
xin1 vdd vss pb enb tap1p tap1n d1p d1n dcc_input
xin2 vdd vss pb enb tap2p tap2n d2p d2n dcc_input
xin3 vdd vss pb enb tap3p tap3n d3p d3n dcc_input
xin4 vdd vss pb enb tap4p tap4n d4p d4n dcc_input

* second and third limiter stages
* The last stage steers its whole tail, so the mean of o3p minus o3n follows
* about 1 mV per ps of crossing duty.
xm3 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xm4 t2 enb s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xm5 o2n o1p t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same pair as the first stage
xm6 o2p o1n t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm5
xr1 o2p vss vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
xr2 o2n vss vss sky130_fd_pr__res_high_po w=0.35 l=22 $ matches xr1
xm7 s3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xm8 t3 enb s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xm9 o3n o2p t3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same pair
xm10 o3p o2n t3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm9
xr3 o3p vss vss sky130_fd_pr__res_high_po w=0.35 l=44 $ 40 kohm, 0.8 V of limited swing for 1 mV per ps
xr4 o3n vss vss sky130_fd_pr__res_high_po w=0.35 l=44 $ matches xr3

* two-pole low-pass, each side
xr5 o3p f1p vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm, 1 ns, about 18 mV of differential ripple
xc1 f1p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, 2 ns
xr6 f1p fp vss sky130_fd_pr__res_high_po w=0.35 l=28 $ 25 kohm into the pair gate, about 2 ns
xr7 o3n f1n vss sky130_fd_pr__res_high_po w=0.35 l=55 $ matches xr5
xc2 f1n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ matches xc1
xr8 f1n fn vss sky130_fd_pr__res_high_po w=0.35 l=28 $ matches xr6

* integrator OTA, pfet pair for the 0.4 V input common mode
xm11 s4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xm12 t4 enb s4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in standby
xm13 a1 fp t4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small gate, so the 25 kohm filter resistor adds little lag
xm14 a2 fn t4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xm13
xm15 a1 a1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load diode, long against the Vds offset
xm16 a2 a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm15
xm17 m a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies an eighth of the fn side
xm18 m m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the sourcing half, long against the Vds offset
xm19 q m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources the fn side
xm20 q a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks an eighth of the fp side

* standby: mirror gates to their rails, so the OTA draws nothing
* On hold only the output switch opens and the OTA keeps running. Switching
* the OTA on with the switch closed kicked trim by about 30 ps of tap 0 duty.
* The switch's overlap charges are opposite and leave under 1 mV on the integrator.
xm21 a1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation
xm22 a2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation
xm23 m line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in operation
xm30 q run integ vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output switch, minimum so q carries little charge
xm31 q runb integ vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with xm30 against charge injection

* park for q while the switch is open
* Left open, q ran to a rail during hold and its few fF of charge moved the
* integrator by about 2 mV, some 20 ps of tap 0, at release.
xm39 ptop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xr11 ptop park vss sky130_fd_pr__res_high_po w=0.35 l=116 $ about 105 kohm
xr12 park vss vss sky130_fd_pr__res_high_po w=0.35 l=29 $ park near integ's own level, about 0.2 vdd
xm40 q runb park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closed while the output switch is open
xm41 q run park vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pairs with xm40

* integrator with a zero
* The output mirrors carry an eighth of the pair current, because the trim on
* the last dummy stage moves tap 0 by about 6 to 11 ps per mV. The zero
* resistor sets the proportional path. At 9 kohm the loop at ss sheds what it
* integrated of the line's start tail within about 25 cycles and still does
* not ring at ff, where 4.5 kohm left ss about 2.3 ps short after 80 cycles.
xrz integ ci vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 9 kohm
xc5 ci vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* trim followers
* Both gate biases of the last dummy stage come from matched followers, one
* on the integrator and one on a fixed fraction of vdd, so no correction
* means integ equal to center at every corner. The followers also keep the
* charge of the stage's coupling capacitors off the integrator at every
* common-mode step of the line.
xm35 rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xr9 rtop center vss sky130_fd_pr__res_high_po w=0.35 l=231 $ about 210 kohm
xr10 center vss vss sky130_fd_pr__res_high_po w=0.35 l=57 $ puts center near 0.2 vdd, trimp near the stage's own 0.58 vdd
xm32 sfn pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 uA
xm33 trimn enb sfn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xm34 vss integ trimn trimn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well on its source, short and wide for a low Vsg, integ sits about 0.69 V below trimn
xm36 sfp pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm32
xm37 trimp enb sfp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm33
xm38 vss center trimp trimp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm34
.ends dcc
