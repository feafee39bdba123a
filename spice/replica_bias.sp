* replica_bias: vctl steers a share of the core current into a fifth-size replica stage

.subckt replica_bias vdd vss pb vctl line_en vbn

* enable
xinvp enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
xinvn enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* steering reference, vdd/2
xrref1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 91 kohm, 10 uA divider
xrref2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; equal half, vref = vdd/2

* unit current into the nmos mirror
xpsw srcu enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; standby switch, small drop
xpu nbias pb srcu vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one Iu from pb
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for mirror matching

* fixed share, 2 Iu
xnfix vtgt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 Iu floor, band 0 stops short of 804 ps at tt and ff

* steered share, up to 6.7 Iu
xnstail stail nbias vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 6.7 Iu steered share, 8.7 Iu at the top
xns1 vtgt vctl stail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wide, steers fully within about 0.15 V
xns2 vdd vref stail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xns1

* target diode
xptgt vtgt vtgt vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.2 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; same as the replica load

* replica gate bias, same ratio as the stage
xrgb1 vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=82 ; same ratio as the stage divider
xrgb2 gbias vss vss sky130_fd_pr__res_high_po w=0.35 l=113 ; same ratio as the stage divider

* replica stage, a fifth of a line stage in every device and in current
* At balance each stage half carries its diode load and one cross-coupled
* device at the same gate voltage, so the replica load is a fifth of both.
* Its load mirrors the target diode and its output is vbn itself, so the
* tail settles where it sinks exactly the target current. The pair keeps
* the replica tail at the same Vds as a line tail.
xrl1 vbn vtgt vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.2 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; a fifth of both stage halves, diode and cross-coupled
xrp1 vbn gbias rtail vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; a fifth of both pair halves
xrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; a fifth of a stage tail

* vbn decoupling and standby pull-down
xcdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF against tail kickback
xnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls vbn to vss in standby

.ends replica_bias
