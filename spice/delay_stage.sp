* delay_stage: swing-limited differential cell, AC-coupled inputs

.subckt delay_stage vdd vss inp inn outp outn vbn

* gate bias, about 0.64 vdd
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=70 ; divider about 10 uA
xrbot gbias vss vss sky130_fd_pr__res_high_po w=0.35 l=125 ; sets gbias near 0.64 vdd

* input coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=7 ; 84 fF, about 6x the pair gate
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=7 ; 84 fF, about 6x the pair gate
xrbp gp gbias vss sky130_fd_pr__res_high_po w=0.35 l=33 ; 30 kohm, 3 ns with the coupling cap
xrbn gn gbias vss sky130_fd_pr__res_high_po w=0.35 l=33 ; 30 kohm, 3 ns with the coupling cap

* pair, loads, limiter, tail
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for gain over the diode load
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for gain over the diode load
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets tap common mode near 0.85 V
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets tap common mode near 0.85 V
xm5 outp vdd outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, clamps only large swings
xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=0.5 for output resistance, 40 to 220 uA

.ends delay_stage
