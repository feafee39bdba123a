* load_bank: MIM segments on each output, switched by the line's band decode

.subckt load_bank vdd vss outp outn seg1 seg2 seg3

* segments, switched at the bottom plate so the switch sees vss
xc1p outp b1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, first step
xs1p b1p seg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch RC about 15 ps
xc1n outn b1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, first step
xs1n b1n seg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch RC about 15 ps
xc2p outp b2p sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1 ; 52 fF, second step
xs2p b2p seg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch RC about 15 ps
xc2n outn b2n sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1 ; 52 fF, second step
xs2n b2n seg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch RC about 15 ps
xc3p outp b3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, 1.4x seg2
xs3p b3p seg3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switch RC about 15 ps
xc3n outn b3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, 1.4x seg2
xs3n b3n seg3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switch RC about 15 ps

.ends load_bank
