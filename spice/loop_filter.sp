* Loop filter capacitor with preset to minimum delay
.subckt loop_filter vdd vss vctl preset

* 4 pF in four plates
xc1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF
xc4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF

* preset level
* Preset goes to 0.62 vdd rather than to vdd. The steering pair is already fully
* over there, so the line is at its minimum delay, while the pump's up source
* keeps its headroom and the loop can slew down at full current on release.
* The divider is switched at its top, so outside preset vpre sits at vss.
xm4 vtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ divider draws current only in preset
xr1 vtop vpre vss sky130_fd_pr__res_high_po w=1.41 l=13 $ 3.0 kohm, top of the preset divider with its switch
xr2 vpre vss vss sky130_fd_pr__res_high_po w=1.41 l=25 $ 5.6 kohm, sets 0.62 vdd, 9 ns with the filter

* preset level inverter
xm1 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
xm2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level

* preset switches
* Outside preset no switch at vctl may sit at a Vgs of zero with a Vds across
* it, since that leaks tens of nA at 105 C. The pfet sees vpre at vss and its
* gate at vdd, and the nfet is a T whose middle node is pulled to vdd, so both
* are off by about vctl beyond their threshold.
xm3 vctl presetb vpre vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, Vsg is only about vpre
xm5 vmid preset vpre vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ outer half of the T, twice the old width
xm6 vctl preset vmid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ inner half, carries the preset where the pfet has no Vsg
xm7 vmid preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the T's middle at vdd
.ends loop_filter
