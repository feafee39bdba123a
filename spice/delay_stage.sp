* delay_stage: swing-limited differential cell with regenerating loads, AC-coupled inputs

.subckt delay_stage vdd vss inp inn outp outn vbn biasp biasn

* input coupling, gate bias from the line
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 162 fF, about 4x the pair gate
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 162 fF, about 4x the pair gate
xrbp gp biasp vss sky130_fd_pr__res_high_po w=0.35 l=22 ; 20 kohm, 3.2 ns with the coupling cap
xrbn gn biasn vss sky130_fd_pr__res_high_po w=0.35 l=22 ; 20 kohm, 3.2 ns with the coupling cap

* pair, loads, limiter, tail
* The cross-coupled pfets take back part of the diode loads' conductance, so
* the stage keeps a gain above one at 45 degrees with its real tap loads. At
* 0.42 of the diode width they stay clear of latching, and at 0.5 the duty of
* the taps no longer settles.
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, near weak inversion for gm
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, near weak inversion for gm
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Vov sets swing, cm 0.45 to 0.8 V
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Vov sets swing, cm 0.45 to 0.8 V
xm7 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 0.42 of the diode, regenerates without latching
xm8 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 0.42 of the diode, regenerates without latching
xm5 outp vdd outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; very weak, keeps the gain
xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; wide for headroom at band 0's top at ss, 100 to 435 uA at tt

.ends delay_stage
