* Loop filter capacitor with preset to minimum delay
.subckt loop_filter vdd vss vctl preset

* 4 pF in four plates
xc1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF

* preset switch
xm1 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
xm2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
xm3 vctl presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage, V_HI within 15 ns at ss
.ends loop_filter
