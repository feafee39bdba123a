* load_bank: thermometer MIM segments on each output, band 0 fastest

.subckt load_bank vdd vss outp outn band1 band0

* band decode: seg1 = band1 | band0, seg2 = band1, seg3 = band1 & band0
xn1a n1 band1 nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xn1b nx band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xp1a n1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xp1b n1 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xi1n seg3 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xi1p seg3 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate
xn2a n2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xn2b n2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xp2a n2 band1 ny vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate
xp2b ny band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate
xi2n seg1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xi2p seg1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate
xi3n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xi3p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate
xi4n seg2 band1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum decode gate
xi4p seg2 band1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum decode gate

* always-on base
xc0p outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; always-on base, 18 fF
xc0n outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; always-on base, 18 fF

* segments, switched at the bottom plate so the switch sees vss
xc1p outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 ; 39 fF, first step
xs1p b1p seg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch RC about 15 ps
xc1n outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 ; 39 fF, first step
xs1n b1n seg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch RC about 15 ps
xc2p outp b2p sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1 ; 52 fF, 1.35x seg1
xs2p b2p seg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch RC about 15 ps
xc2n outn b2n sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1 ; 52 fF, 1.35x seg1
xs2n b2n seg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch RC about 15 ps
xc3p outp b3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, 1.4x seg2
xs3p b3p seg3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switch RC about 15 ps
xc3n outn b3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, 1.4x seg2
xs3n b3n seg3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switch RC about 15 ps

.ends load_bank
