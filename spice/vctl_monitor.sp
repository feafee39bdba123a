* vctl_monitor: comparators near both ends of the vctl range

.subckt vctl_monitor vdd vss pb vctl search enable vctl_high vctl_low

* enable complement
xenp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static level
xenn enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level

* trips, outer 0.58 vdd and 0.37 vdd, inner about 35 mV closer in at the top and 90 mV at the bottom
xrd1 vdd thi vss sky130_fd_pr__res_high_po w=0.35 l=165.5 ; total 360 kohm, 5 uA
xrd2 thi this vss sky130_fd_pr__res_high_po w=0.35 l=7.66 ; search reserve
xrd4 this tlos vss sky130_fd_pr__res_high_po w=0.35 l=56.44 ; sets the window width
xrd5 tlos tlo vss sky130_fd_pr__res_high_po w=0.35 l=18.6 ; bands flatten to 0.1-0.3 ns/V near the low trip, so the search keeps 90 mV for the cold drift
xrd3 tlo dfoot vss sky130_fd_pr__res_high_po w=0.35 l=145.8 ; sets V_LO
xdfoot dfoot enable vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; off in standby, about 40 ohm keeps the trips within 0.2 mV

* search selects the inner pair
xisp searchb search vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static level
xisn searchb search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level
xsho rh searchb thi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xshop rh search thi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xshi rh search this vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xship rh searchb this vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xslo rl searchb tlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xslop rl search tlo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xsli rl search tlos vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only
xslip rl searchb tlos vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate load only

* high trip, nmos pair because the trip sits near 1.1 V
xph nbhs pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half Iu
xhsw nbhs enable nbh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in standby, on the drain side so the source keeps its current
xhpark nbh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; parks the tail mirror off
xnbh nbh nbh vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
xnth th nbh vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half Iu tail
xnh1 oh vctl th vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L=0.5 for lower offset
xnh2 mh rh th vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnh1
xplh1 oh mh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xplh2 mh mh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xohpark oh enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; parks vctl_high low in standby
xih1p vctl_high oh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; output inverter
xih1n vctl_high oh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; output inverter

* low trip, pmos pair because the trip sits near 0.7 V
xptl tls pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half Iu tail
xlsw tls enb tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off in standby, on the drain side so the source keeps its current
xpl1 ol vctl tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short L, lowest pfet threshold
xpl2 ml rl tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpl1
xnll1 ol ml vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xnll2 ml ml vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xolpark ol enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; parks vctl_low low in standby
xil1p olb ol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; output inverter
xil1n olb ol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; output inverter
xil2p vctl_low olb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; buffer
xil2n vctl_low olb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; buffer

.ends vctl_monitor
