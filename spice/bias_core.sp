* bias_core: PMOS beta multiplier on res_high_po, I times mu_p constant

.subckt bias_core vdd vss pb

* multiplier
xm1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the pb reference device, 10 uA
xm2 nb pb src src sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4x M1 for the beta multiplier
xr1 vdd src vss sky130_fd_pr__res_high_po w=0.35 l=14.5 ; 13 kohm sets 10 uA at tt
xm3 pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches M4
xm4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching

* start-up
xs1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up, well under 1 uA; W=0.42 at L=20 fails the ss model check
xs2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the kick off once running
xs3 pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pulls pb low at power-up

.ends bias_core
