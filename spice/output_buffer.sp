* interpolator output to CMOS sampling clock
.subckt output_buffer vdd vss pb line_en inp inn out

* enable
xenn enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level
xenp enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level

* tail reference
xref ref pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 uA
xrefsw nbias enb ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 10 uA
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tails off in standby

* Two resistor-loaded pairs ahead of the mirror amplifiers. A linear stage keeps
* the input crossing's time at any swing, so the swing dependence is left to the
* one stage that limits. The cascodes on the second pair stop its limited drains
* from kicking back onto the first stage's output.
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x diode, 80 uA
xin1p s0n inp tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, linear over the full interpolator swing
xin1n s0p inn tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xin1p
xr0p vdd s0p vss sky130_fd_pr__res_high_po w=0.69 l=16 $ 7.4 kohm, gain near 3, CM 0.3 V below vdd
xr0n vdd s0n vss sky130_fd_pr__res_high_po w=0.69 l=16 $ matches xr0p

xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12x diode, 120 uA for a short time constant
xin2p c2n s0p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limits, switched by 0.15 V
xin2n c2p s0n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xin2p
xcas2p s1n vdd c2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vdd, drain of xin2p near 1 V
xcas2n s1p vdd c2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcas2p
xr1p vdd s1p vss sky130_fd_pr__res_high_po w=0.69 l=13 $ 6 kohm, CM near 1.4 V for the mirror amplifiers
xr1n vdd s1n vss sky130_fd_pr__res_high_po w=0.69 l=13 $ matches xr1p

* two mirror amplifiers of opposite sense
xtaila taila nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x diode, 30 uA
xina1 ma s1n taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA a side
xina2 a s1p taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xina1
xmira1 ma ma vmir vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xmira2 a ma vmir vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror

xtailb tailb nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xtaila
xinb1 mb s1p tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xina1
xinb2 b s1n tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinb1
xmirb1 mb mb vmir vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xmirb2 b mb vmir vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror

* park
* The pairs' gates sit at vdd in standby, so a mirror whose output is parked low
* would feed it through its pair. The mirrors' shared switch cuts that path.
xmirsw vmir enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ both mirrors, 60 uA at about 10 mV
xparka a line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a high, out low in standby
xparkb b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ b low, keeps the latch agreeing

* first inverters
xia_p ai a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near mid supply
xia_n ai a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip near mid supply
xib_p bi b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xia_p
xib_n bi b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xia_n

* Weak cross-coupled pair: ai and bi are forced to cross together, which cancels
* most of the rise and fall skew of the mirror amplifiers.
xxab_p bi ai vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a quarter of xib_p
xxab_n bi ai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xxba_p ai bi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xxab_p
xxba_n ai bi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xxab_n

* drivers
xd1_p d1 ai vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ weak rise, trimmed with xd2_p for 50% duty at tt
xd1_n d1 ai vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1:3 toward the switch
xdb_p db bi vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ dummy, balances the load on bi
xdb_n db bi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, balances the load on bi
xd2_p out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 30 fF of switch gate and wire
xd2_n out d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF of switch gate and wire

.ends output_buffer
