* Loop filter capacitor with preset to minimum delay
.subckt loop_filter vdd vss vctl preset

* 4 pF in four plates
xc1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF

* Preset goes to 0.62 vdd rather than to vdd. The steering pair is already fully
* over there, so the line is at its minimum delay, while the pump's up source
* keeps its headroom and the loop can slew down at full current on release.
xr1 vdd vpre vss sky130_fd_pr__res_high_po w=1.41 l=15 $ 3.4 kohm, top of the preset divider
xr2 vpre vfoot vss sky130_fd_pr__res_high_po w=1.41 l=25 $ 5.6 kohm, sets 0.62 vdd, 9 ns with the filter
xm4 vfoot preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider draws current only in preset

* preset switch
xm1 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
xm2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
xm3 vctl presetb vpre vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, Vsg is only about vpre
xm5 vctl preset vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the preset where the pfet has no Vsg
.ends loop_filter
