* Current-steering charge pump with replica matching and dummy follower
.subckt charge_pump vdd vss pb up upb dn dnb hold pump1 pump0 vctl

* code inverters
xm1 pump0b pump0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
xm2 pump0b pump0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
xm3 pump1b pump1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
xm4 pump1b pump1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level

* hold stops every current and leaves every bias node where it was
xm5 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sinks' foot and the nmos tail cuts
xm6 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no wider, its leakage is most of the standby current
xm98 holdp holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up cuts close an inverter after the foot
xm99 holdp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up cuts close an inverter after the foot
xm7 vsb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the 10 uA unit only
xm53 nbd hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bias diodes off
xm54 pbld holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bias diodes off

* bias sample
* The bias buses nb and pbl are cut from their diodes in hold and float on their
* gate capacitance (about 1 and 5 pF), while the cuts below stop every current
* without moving a gate. They reconnect only after ben has ramped up,
* some 40 ns after hold falls, because the diodes restart from the rails and
* would otherwise share their charge with the held buses.
xm85 nb ben nbd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, little leakage off the held bus
xm86 pbl ben pbld vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off by the bus level in hold
xm87 benx pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, tracks the bias
xm88 ben hold benx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xm89 ben hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the buses at once
xc3 ben vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF, sets the delay

* local bias at a quarter of the pb current density
xm9 nbd pb vsb vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 uA
xm10 nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, 0.1 V tails
xm11 pbld nbd vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=1 ad=5.365 as=5.365 pd=37.58 ps=37.58 $ 23 uA, trimmed to 150 uA at tt
xm12 pbld pbld vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.15 V overdrive for the sources

* code segment gates
xm13 pbl pump0 pg0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks little into the held bus
xm14 pbl pump0b pg0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks little into the held bus
xm15 pg0 pump0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, leaks little into the held bus
xm16 pbl pump1 pg1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks little into the held bus
xm17 pbl pump1b pg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks little into the held bus
xm18 pg1 pump1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, leaks little into the held bus

* up sources, 100 uA plus 50 and 100 uA by code
xm19 psa pbl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ base, 100 uA
xm20 psa pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pump0, 50 uA
xm21 psa pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pump1, 100 uA

* steering drivers
* Every switch turns off on the start of an nfet edge driven by a rising PFD
* output: the up pair's gates rise through an nfet pull-up from the complement,
* the down pair's gates fall through an nfet pull-down. A pfet pull-up on the up
* pair made that edge slow at ss -40 C and cost 18 ps of null skew. The up pair's
* gates therefore stop near vdd less an nfet threshold, which still leaves the
* switches off by about 0.7 V. Hold opens the head and foot, and a small pull
* parks each switch off at the rail.
xm55 hum hold vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ head, wide so the stack costs little
xm56 hum upb gum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, width trims the null
xm57 gum up fum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull-down
xm58 fum holdb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ foot
xm59 gum holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the switch off
xm60 gum vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, matches the other pull
xm61 hut hold vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same cell
xm62 hut up gut vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same cell
xm63 gut upb fut vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xm64 fut holdb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same cell
xm65 gut holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the switch off
xm66 gut vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, matches the other pull
xm67 hdm hold vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ head, the switch needs 92% of vdd at ss -40 C
xm68 gdm dnb hdm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xm69 gdm dnb fdm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cell
xm70 fdm holdb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ foot
xm71 gdm hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the switch off
xm72 gdm vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, matches the other pull
xm73 hdt hold vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same cell
xm74 gdt dn hdt vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xm75 gdt dn fdt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cell
xm76 fdt holdb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same cell
xm77 gdt hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the switch off
xm78 gdt vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, matches the other pull

* steering
xm22 ps gum vctl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ only 1.3 V of drive at the top of vctl
xm23 ps gut dum vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twin of the up switch
xm24 ns gdm vctl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at 250 uA
xm25 ns gdt dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of the down switch

* dummy gates, each switch gate sees one pfet and one nfet
xm79 dum gum dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the down switch
xm80 dum gut dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the down switch
xm81 dum gdm dum vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the up switch
xm82 dum gdt dum vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the up switch

* In hold the switches are all off and these pulls keep them off hard: with ps
* low and ns high the off switches see Vsg and Vgs of about minus vctl, where a
* Vgs of zero would leak tens of nA into vctl at 105 C.
xm83 ps hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the off sources' leakage
xm84 ns holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the off sink's leakage

* hold cuts
* The sources and tails stop at their drains and both sinks at one shared foot,
* so sources and gates stay where they work and the main and replica paths see
* equal drops. A cut at the sink's drain instead let ns swing further on every
* switch-over and moved the null skew by 14 ps.
xm90 ps holdp psa vdd sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ about 30 mV at 150 uA
xm92 rps holdp rpsa vdd sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ copy of the up cut
xm94 mtn holdb mtna vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail cut
xm95 mtp holdp mtpa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail cut
xm96 ftn holdb ftna vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail cut
xm97 ftp holdp ftpa vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ tail cut
xm91 vns holdb vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ under 5 mV at 300 uA

* down sink, gate set by the matching loop
xm26 ns vn vns vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated at 250 uA down to 0.5 V

* replica branch, middle held at vctl
xm27 rpsa pbl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ copy of the base source
xm28 rpsa pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of the pump0 source
xm29 rpsa pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ copy of the pump1 source
xm30 rps vss rep vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the up switch, on
xm31 rns vdd rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the down switch, on
xm32 rns vn vns vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of the sink
xc1 vn rep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller, about 1 pF

* matching ota, nmos pair above 0.75 V and pmos pair below
* The pmos pairs here and in the follower are drawn at the shortest length,
* where the pfet threshold is lowest (about 0.8 V at ss -40 C against 1.1 V at
* L = 0.5 um), as fingers with shared drains and sources, which keeps their
* junctions, and the held standby leakage, at the size of the earlier pairs.
xm33 mtna nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
xm34 mda rep mtn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low vgs
xm35 vn vctl mtn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low vgs
xm36 mda mda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density keeps the pair saturated
xm37 vn mda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density keeps the pair saturated
xm38 mtpa pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
xm39 mdb rep mtp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ shortest, lowest vt, works to V_LO at ss -40 C
xm40 vn vctl mtp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ shortest, lowest vt, works to V_LO at ss -40 C
xm41 mdb mdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xm42 vn mdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load

* dummy follower, same ota with 150 uA tails to carry unequal pulses
xm43 ftna nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 150 uA tail
xm44 fda vctl ftn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for a low vgs
xm45 dum dum ftn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for a low vgs
xm46 fda fda vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror load
xm47 dum fda vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror load
xm48 ftpa pbl vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 150 uA tail
xm49 fdb vctl ftp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as in the matching ota
xm50 dum dum ftp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as in the matching ota
xm51 fdb fdb vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ narrow, lifts fdb towards dum
xm52 dum fdb vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ narrow, lifts fdb towards dum
xc2 dum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
.ends charge_pump
