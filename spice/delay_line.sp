* delay_line: three dummy stages, four stages, end load, a bank on every tap

.subckt delay_line vdd vss inp inn vbn band1 band0 tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n line_en trimp trimn

* Three dummy stages make tap 0. The first takes the buffer's full CMOS swing,
* and the next two let the swing and duty settle before tap 0.
xdummy1 vdd vss inp inn pre1p pre1n vbn gbias gbias delay_stage
xbankpre1 vdd vss pre1p pre1n seg1 seg2 seg3 load_bank
xdummy2 vdd vss pre1p pre1n pre2p pre2n vbn gbias gbias delay_stage
xbankpre2 vdd vss pre2p pre2n seg1 seg2 seg3 load_bank
* The last dummy takes its gate bias from the dcc. Its duty at tap 0 follows
* the offset of trimn against trimp, about 6 to 11 ps per mV, and holds it.
xdummy3 vdd vss pre2p pre2n tap0p tap0n vbn trimp trimn delay_stage

* tap-like loads on the dummy outputs
* A tap's converter and two interpolator pairs load it, at 622 MHz, like about
* 130 fF in series with the converter's self-biased input, which is a few
* kohm and follows the nfet corner. An nfet in triode stands in for it, so the
* load follows the process corners. The dcc input and the wire add 25 fF on
* the first dummy. Tap 0 then carries about the settled swing.
xcl1p pre1p rl1p sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 ; 130 fF
xrl1p rl1p vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; triode, about 4.2 kohm at tt
xcw1p pre1p vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 ; 25 fF, dcc input and wire
xcl1n pre1n rl1n sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 ; 130 fF
xrl1n rl1n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; triode, about 4.2 kohm at tt
xcw1n pre1n vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 ; 25 fF, dcc input and wire

* The second dummy carries only half of the 25 fF. Its output then swings a
* little more than a tap, which sharpens tap 0's edges towards the settled
* edge of the chain and evens out the stage delays (stage 2 was 2.7 ps fast at
* ff with the full load). Without any of it tap 4 fell 4.3% below the mean
* swing at ss.
xcl2p pre2p rl2p sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 ; 130 fF
xrl2p rl2p vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; triode, about 4.2 kohm at tt
xcw2p pre2p vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12.5 fF, half the first dummy's
xcl2n pre2n rl2n sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 ; 130 fF
xrl2n rl2n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; triode, about 4.2 kohm at tt
xcw2n pre2n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12.5 fF, half the first dummy's

* gate bias of every stage but the last dummy, about 0.58 vdd
* One divider serves seven stages and is off with line_en low, when gbias
* sits at vdd. It runs at about 60 uA, so the fourteen gates' common mode
* still recovers within about 38 ns of a restart.
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=2.85 l=111.3 ; about 60 uA, 12 kohm Thevenin
xrbot gbias gbot vss sky130_fd_pr__res_high_po w=2.85 l=153.4 ; sets gbias near 0.58 vdd
xmbot gbot line_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 1 % of xrbot

* line
xstage1 vdd vss tap0p tap0n tap1p tap1n vbn gbias gbias delay_stage
xstage2 vdd vss tap1p tap1n tap2p tap2n vbn gbias gbias delay_stage
xstage3 vdd vss tap2p tap2n tap3p tap3n vbn gbias gbias delay_stage
xstage4 vdd vss tap3p tap3n tap4p tap4n vbn gbias gbias delay_stage

* end load keeps tap 4 like the others
xend vdd vss tap4p tap4n endp endn vbn gbias gbias delay_stage
xbankend vdd vss endp endn seg1 seg2 seg3 load_bank

* banks
xbank0 vdd vss tap0p tap0n seg1 seg2 seg3 load_bank
xbank1 vdd vss tap1p tap1n seg1 seg2 seg3 load_bank
xbank2 vdd vss tap2p tap2n seg1 seg2 seg3 load_bank
xbank3 vdd vss tap3p tap3n seg1 seg2 seg3 load_bank
xbank4 vdd vss tap4p tap4n seg1 seg2 seg3 load_bank

* band decode, shared by every bank: seg1 = band1 | band0, seg2 = band1, seg3 = band1 & band0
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

.ends delay_line
