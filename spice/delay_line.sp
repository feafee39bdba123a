* delay_line: the drawn line, with its dummy and end stages, load banks, band decode and replica bias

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

* replica_bias: vctl steers a share of the core current into a fifth-size replica stage
.subckt replica_bias vdd vss pb vctl line_en vbn

* enable
xinvp enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
xinvn enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* steering reference, vdd/2
xrref1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 91 kohm, 10 uA divider
xrref2 vref vref_foot vss sky130_fd_pr__res_high_po w=0.35 l=100 ; equal half, vref = vdd/2
xmrref vref_foot line_en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; standby foot, lifts vref by 0.37 mV at most (ss, 105 C)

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
xrgb2 gbias gbias_foot vss sky130_fd_pr__res_high_po w=0.35 l=113 ; same ratio as the stage divider
xmrgb gbias_foot line_en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; standby foot, lifts gbias by 0.32 mV at most (ss, 105 C)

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

.subckt delay_line vdd vddr vss inp inn pb vctl line_en band1 band0 trimp trimn
+ tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn

* replica bias, on its own supply pin so that its current can be measured apart
xreplica vddr vss pb vctl line_en vbn replica_bias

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
