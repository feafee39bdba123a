# PFD, charge pump and loop filter

## PFD

The PFD (`pfd`) is a tristate detector built from two dynamic edge cells and one reset gate. Each cell has an armed node that charges while its clock is low, and a node qb that an NMOS stack (clock on top, armed node below) pulls low on the next rising clock edge. up is qb inverted. When both qb nodes are low, an OAI21 gate raises rst, which clears both armed nodes at once and, one inverter later, pulls both qb nodes back high. The simultaneous up and dn pulse is therefore three gate delays long, long enough for the outputs to reach full swing, so there is no dead zone. A cell that has just been reset cannot fire again until its clock has gone low, so an edge that arrives during reset is lost, as in any tristate PFD.

The complements come from the same qb node: upb through two inverters and up through an always-on pass gate and one inverter, so their edges are within about 10 ps of each other at tt. All four outputs are inverters of W = 2/4 um. In the pump, up and upb each drive nfet gates of W = 8 and 2, and dn and dnb each drive a pfet gate of W = 8 and an nfet gate of W = 4 (see the steering drivers below). The loads are close but not equal, and the bench's null includes their effect.

Both inputs carry the same gates. fb_c drives copies of the arming clock's input inverter and of the lock sampler's slow offset stage (an inverter of 0.42/0.84 um at L = 0.28 um), which the sampler hangs on ref_c only. A slower edge fires an edge cell later, so without these copies ref_c's extra load alone moved the null by about 6 ps. If the sampler's input stages change, these copies must follow.

The qb and armed nodes are dynamic for at most one reference period. When the PFD is not armed they are driven, so a stopped clock in standby does no harm.

### Arming

pfd_en goes through a static master-slave flop that captures on the falling edge of ref_c and is cleared asynchronously while pfd_en is low. Its output (armed) enters the OAI21, so the edge cells are held in reset until the flop's output goes high. The first ref_c edge that the PFD can see is therefore the one after a falling edge, and the fb_c edge it pairs with is the one that follows. Dropping pfd_en disarms at once, with no clock needed.

## Charge pump

The up source is a bank of PMOS devices on vdd (100 uA, plus 50 uA on pump0 and 100 uA on pump1) whose drain node (ps) is steered either into vctl or into a dummy node (dum). The down sink is a single NMOS of W = 40 um, L = 1 um whose drain is steered the same way by dn and dnb. A follower holds the dummy node at vctl, so the sources always see about the same drain voltage.

Each of the four steering switches has its own driver, with a head and foot that open in hold. up drives the up switch's pull-down and its twin's pull-up, upb the reverse, so in the up pair both gates are pulled up by an nfet (W = 2) whose source is the gate itself and pulled down by an nfet (W = 8). The down pair has plain clocked inverters (pfet 8 um, nfet 4 um), the down switch's from dnb and its twin's from dn. The up pair's gates therefore rise only to about vdd less an nfet threshold (about 1.1 V at ss -40 C and 1.2 V at ff), which still leaves the up switches off by 0.7 V or more. Heads and feet are wide (48/24 um in the up pair, 32/16 um in the down pair) so the stack costs little drive. Every switch gate carries one W = 16 pfet gate and one W = 4 nfet gate, the one that is not a switch being a dummy with its source and drain on dum.

Both switches of a pair conduct only with their gates near a rail (the up switches below about ps less 1 V, the down switches above about ns plus 0.9 V at ss -40 C), so a switch that turns off leaves a short gap which the next one to turn on makes up. The charge a switch delivers therefore runs from the moment its twin turns off to the moment it turns off itself. In both pairs these moments are the start of an nfet edge driven by a rising PFD output (up and upb for the up pair, dn and dnb for the down pair), so the two pairs keep equal times when the nfets and pfets move apart with process and temperature. The first drivers pulled the up gates high through a pfet and gave 18.8 ps of null skew at ss -40 C (see Crossings). The width of the up pair's nfet pull-up and of the down pair's head trim the remaining offset.

The pump makes its own PMOS bias (pbl) from one pb unit, at a quarter of the bias core's current density. In this PDK the PMOS threshold is near 1 V, and at the core's density a source needs about 0.4 V of drop, which the top of the vctl range does not leave. At the lower density the sources stay saturated with about 0.15 V.

| pump1 pump0 | Pump current at tt |
|---|---|
| 00 | 100 uA |
| 01 | 150 uA (nominal) |
| 10 | 200 uA |
| 11 | 250 uA |

Only code 01 is measured so far. The others follow from the device ratios.

### Matching

A replica branch (copies of the up source, both switches held on, and the sink) runs at all times. An OTA compares its middle node with vctl and drives the gate of both sinks, so the down current equals the up current at whatever vctl the loop sits. A 1 pF MIM capacitor from the sink gate to the replica's middle node is the Miller compensation of that loop.

The OTAs need inputs from about 0.6 to 1.3 V. With thresholds near 0.65 V (NMOS) and 1 V (PMOS), neither pair alone covers that, so each OTA has an NMOS pair with a PMOS mirror and a PMOS pair with an NMOS mirror, whose outputs are tied together. The PMOS pairs are standard pfets at the shortest length (W = 64 um in the matching OTA, 240 um in the follower, L = 0.15 um), because in this PDK the pfet threshold is lowest there. At ss, 1.71 V and -40 C a pair at L = 0.5 um needs about 1.1 V of Vsg and was cut off at every vctl in the window, which left the follower unable to hold the dummy node (see Crossings), while at L = 0.15 um it needs about 0.8 V. The NMOS pair works above about 0.75 V at tt, and the PMOS pair takes over below that.

| Vsg or Vgs at 5 uA, ss, 1.71 V, -40 C | L = 0.15 um | L = 0.25 um | L = 0.5 um |
|---|---|---|---|
| pfet_01v8, W = 64 um | 0.815 V | 0.965 V | 1.072 V |
| nfet_01v8, W = 20 um | 0.646 V | | 0.647 V |

The short pair's output conductance gives the follower an offset that moves with vctl, because the diode of its NMOS mirror (fdb) stays put while its output side (dum) follows vctl. The mirror is therefore narrow (W = 15 um at L = 1 um), which lifts fdb to about the level of dum at 0.82 V, where the null is measured. In an operating point of the idle pump (design deck dc.sp, run pump4-design), dum then sits 3.4 to 5.1 mV below vctl at 0.82 V at tt, ss, ff and ss -40 C, as with the earlier low-threshold pairs (4.0 to 5.3 mV), but 9 to 21 mV above it at 0.62 V and 8 to 22 mV below it at 1.02 V (1 to 3 mV above and 9 to 11 mV below before). Each switch-over carries that offset into vctl on the charge of ps and ns, so the null away from 0.82 V will move by a few ps more than before (not run with the bench). Both pairs are fingered with shared drains and sources, which keeps their junctions, and so the pump's leakage in hold, as small as those of the earlier pairs (see the failure note on the short PMOS pairs).

### Hold

hold stops every current in the pump but leaves the bias nodes at their working levels, so the pump can deliver the right currents a few cycles after hold falls. Each current is cut where cutting it moves no gate: the main and replica source banks through a pfet at their drains (W = 96, L = 0.25 um), both sinks through one shared foot (W = 64, L = 0.25 um), and the four amplifier tails through small cuts at their drains. The bias buses nb and pbl are disconnected from their diodes by two nfet passes (W = 2, L = 0.5 um), and the diodes are parked off (nbd to vss, pbld to vdd), so the buses float on their gate capacitance, about 1 pF and 5 pF. The passes close again only when ben has ramped up, about 40 ns after hold falls at tt, because the diodes restart from the rails and would otherwise share their charge with the held buses. ben is pulled up by about 1 uA from a pb mirror into 30 fF, so its delay follows the bias current, and it is pulled down at once when hold rises. The foot and the NMOS tail cuts are driven by holdb (an inverter of W = 2 um nfet and 2 um pfet), and the up cuts by holdp, one inverter later, so at the release the sink's path closes first.

The sink's cut is a foot, not a cut at its drain. A drain cut put about 50 ohm between ns and the sink's drain capacitance, so ns swung further on every switch-over, and the null skew went from 1.1 to -12.6 ps at tt (failure note on the sink's drain cut). The sources' drain cut costs little there. A null design deck (a zero-skew and a +10 ps case of the pump bench, run pump3-null, about 15 CPU s each) gives 1.02 ps at tt for the pump without cuts, 1.57 ps with the source cuts alone and 1.41 ps for the present pump, whose bench figure was 1.50 ps. The shared foot keeps the main and replica sinks at one source voltage, so it adds no mismatch.

hold also opens the four steering drivers, whose small pulls then park every switch off, and pulls ps to vss and ns to vdd. The switches on vctl then see a Vgs of about minus vctl rather than zero, which matters at 105 C, where a W = 16 switch at a Vgs of zero with 1 V across it leaks tens of nA. With the source cut open, ps can be pulled low without drawing current, and the sink pulls its foot node up towards vn less a threshold, where it stops. The segment switches of pg0 and pg1 are L = 1 um, because at L = 0.15 um an off pfet with 1.2 V across it would leak into the held pbl bus.

In hold the pump draws only leakage. In an operating point of the pump and the bias core at 105 C with hold high, vctl at 0.8 V and the PFD outputs at rest (design decks op_G_<corner>.sp and op_present_<corner>.sp in run pump3-standby, the kit's corner models with typical resistors and capacitors), the pump draws 0.150, 0.021 and 1.145 uA at tt, ss and ff, against 12.43, 21.84 and 1.156 uA for the previous pump, whose vn pull-down fought the matching amplifier's still-running NMOS half. At ff most of it is the leakage of the down-side steering drivers' heads and of holdb's pull-up, which is why that pfet is only W = 2 um. An operating point puts the floating buses where their leakages balance, not where a 1 ms hold leaves them, so these currents are those of a long standby. With the standard short PMOS pairs the same operating point without the PFD (design deck leak.sp, run pump4-design) gives 0.1497, 0.0203 and 1.1296 uA at tt, ss and ff, against 0.1499, 0.0206 and 1.1297 uA for the low-threshold pairs in the same deck.

## Return from hold

We split the return from hold in a design deck of the bias core, PFD, pump and loop filter at tt and 27 C, with equal clocks on ref_c and fb_c: hold rises at 10 ns with the PFD disarmed, stays high for 1 ms, pfd_en rises eight reference cycles before hold falls, and the run continues for 250 ns (ngspice, schematic, run pump3-long, Ptt27 for the previous pump and Ftt27 for the present one, about 25 CPU s each). The bus levels are read against their values at the end of the run, and the currents are the main source bank's (xm19 and xm20) and the sink's (xm26) averaged over each reference cycle.

| Node, tt 27 C | Working level | Previous pump, end of hold | within 20 mV after | Present pump, end of hold | within 20 mV after |
|---|---|---|---|---|---|
| nb (tail bias) | 0.662 V | 0.000 V | 48 ns | 0.603 V | 1.3 ns |
| pbl (source bias) | 0.599 V | 1.800 V | 118 ns | 0.670 V | 2.2 ns |
| vn (sink gate) | 0.750 V | 0.002 V | 113 ns | 1.093 V | 3.0 ns |
| mda, mdb (amplifier mirrors) | 0.683, 0.676 V | 0.773, 0.121 V | 144 ns | 1.321, 0.152 V | 16 ns |

In the previous pump the parts add up in series: nb charges from the 10 uA unit (48 ns), pbl can only follow once nb is up (another 70 ns), and the amplifier must then slew vn across the Miller capacitor, so the source and the sink are both off for about 60 cycles and come back unequal (+14 % more sink than source in cycles 70 to 80). In the present pump pbl is back within 2 ns, because the charge that its held level lost to coupling when the drains moved comes back when they return. vn follows rep through the Miller capacitor in the same way. nb and pbl keep a few mV of leakage drift until ben closes the passes about 40 ns after the release, and the amplifier's mirrors, which run off in hold, take 5 to 15 ns to restart.

| Reference cycle after hold falls | 1 | 2 | 3 | 4 to 8 | 9 to 20 |
|---|---|---|---|---|---|
| previous pump | both off | both off | both off | both off | both off (until cycle 60 to 70) |
| present pump, sink less source | +15 % | +4.7 % | +0.1 % | -4.3 to -1.8 % | -0.2 to +1.3 % |

Cycle 0 holds the release itself, in which the foot and the cuts close and ps and ns return from the rails where hold parks them. The ringing of cycles 4 to 8 is the matching loop settling while the amplifier's mirrors restart. At ff and 105 C (run Fff105) the sink comes back one cycle later (-87 % in cycle 1, -17 % in cycle 2), then runs 4 to 8 % above the source in cycles 3 to 11 and within 1 % from cycle 15. There the source current sits about 5 % high for the first 25 cycles, because pbl leaked 8 mV in 1 ms, and the sink follows it.

With the standard short PMOS pairs we compared the release in a smaller design deck (rel2.sp, run pump4-design, about 4 CPU s each): the bias core and one idle pump, so that both currents go into the dummy node, vctl held at 0.8 V, 1 ms of hold from the working state, and the same cycle averages. Cycle n runs from n to n+1 reference periods (1.608 ns) after hold falls.

| Sink less source, % | cycle 1 | 2 | 3 | 4 to 8 | 10 |
|---|---|---|---|---|---|
| tt 27 C, low-threshold pairs | -2.1 | +5.7 | +0.1 | -3.7 to -0.8 | +1.3 |
| tt 27 C, short pairs | -3.6 | +3.9 | +0.1 | -3.2 to +0.2 | +1.2 |
| ff, 1.89 V, 105 C, res low, low-threshold pairs | -86 | -14 | +6.5 | +8.4 to +11.1 | +2.8 |
| ff, 1.89 V, 105 C, res low, short pairs | -87 | -18.5 | +4.5 | +8.0 to +10.8 | +4.3 |
| ss, 1.71 V, -40 C, res high, low-threshold pairs | +20 | +13.4 | +1.8 | -7.1 to -0.3 | -4.8 |
| ss, 1.71 V, -40 C, res high, short pairs | +20 | +12.6 | +3.2 | -6.2 to -0.2 | -6.1 |

The net current comes back as before. At ss -40 C the source itself now runs 13.8, 5.6 and 3.4 % high in cycles 2 to 4 (1.9, 1.3 and 1.1 % before), and the sink follows it. The follower's PMOS tail node sits higher with the short pair, so its tail is nearer triode and the node rises more slowly after the release, and while it does the tail's drain holds the floating pbl bus about 7 mV low (seen with the W = 480 um pair, variant B of the failure note; W = 240 um did not change it).

Entering and leaving hold moves vctl through the amplifiers' input gates, whose tail nodes drift when the tails are cut: by about +5 mV on entry and back by the same amount on release, both in the design deck and in the loop run below. The step cancels over a standby, and the held droop of the hold bench, which starts in hold, does not include it.

## Null skew

The loop settles where the PFD and pump give zero net charge a cycle, so any input skew at which that happens becomes static phase error. The pump bench finds it from three PFD and pump cases as in the IP, each with its clocks from a pulse source through 50 ohm, two bench inverters and an inverter like the converter's output stage, 6 fF of wire and the lock sampler's input stages on ref_c and fb_c, and vctl held at 0.82 V. The source skews are -10, 0 and +10 ps. The bench measures the skew at the PFD pins (rising fb_c minus rising ref_c at vdd/2) and the charge into vctl over cycles 7 and 8, and fits a line. null_skew_ps is its zero, positive when fb_c must come after ref_c.

The null splits into three measured parts that add up to it: the on-edge part (ref_c to the crossing of up and upb, less fb_c to the crossing of dn and dnb), less the off-edge part (the crossing of up and upb at reset, less that of dn and dnb), plus the pump's own part (the rest, which is charge injection, clock feedthrough and the charge of the pump's inner nodes, expressed in ps). The bench prints them for the zero-skew case as split_on_ps, split_off_ps and split_pump_ps.

| Part, tt | First PFD and pump | Now |
|---|---|---|
| ref_c to up (vdd/2) | 146.2 ps | 137.6 ps |
| fb_c to dn (vdd/2) | 119.8 ps | 142.7 ps |
| on-edge part | +22.0 ps | -0.26 ps |
| off-edge part (subtracted) | 8.6 ps | 1.34 ps |
| pump's own part | +1.3 ps | +2.70 ps |
| null skew | 14.7 ps | 1.10 ps |

At tt the null is now 1.38 ps, at ss 0.16 ps and at ff 1.89 ps (see Results), against 1.50, 0.53 and 1.77 ps with the low-threshold PMOS pairs. The hold cuts moved it by +0.40, +0.05 and -0.16 ps against the pump without them (1.10, 0.48 and 1.93 ps), and the pump's own part is 2.2 to 3.1 ps at the three corners, against an off-edge part of 0.8 to 1.8 ps, and the on-edge part is near zero. up and upb now drive nfet gates only and dn and dnb a pfet and an nfet gate, so up's edge comes about 5 ps before dn's at tt, but their crossings with the complements stay within 0.3 ps. The smallest margin to 3 ps among the corners is at ff, and among the crossings ff_rc_high misses (see Crossings).

The first column comes from a design deck with the same input stages (not kept), the second from the pump bench at tt on the present pump. The first design's null of 14.7 ps at the pins is a little above the 11.0 ps found with clean edges, because the lock sampler's extra stage on ref_c slows ref_c's edge. Most of it was the on-edge part, the W = 16 pfet pair on up and upb against the W = 4 nfet pair on dn and dnb, and a further 6 ps came from the unequal loads on ref_c and fb_c. The pump's own part was small in both.

Near the null the net charge changes by about 0.22 fC a cycle for each ps of skew at tt (0.32 fC with the previous drivers, and 0.218 against 0.222 fC before the hold cuts), more than the DC current of about 157 uA would give (0.157 fC/ps). The pulses near the null are only the reset pulse long, and we have not yet split where the extra gain comes from. The model should take its gain near lock from null_slope_fc_per_ps rather than from the DC current.

## Loop filter

The filter is four MIM plates of 22.5 um by 22.5 um (2025 um2, about 4 pF) from vctl to vss. Preset pulls vctl to about 0.62 vdd rather than to vdd: the steering pair of the replica bias is already fully over there, so the line is at its minimum delay, while the pump's up source keeps its headroom.

The preset level comes from a res_high_po divider (3.0 and 5.6 kohm) that a W = 20 pfet switches at its top, so outside preset the divider draws nothing and its tap (vpre) sits at vss. Two paths lead from vpre to vctl: a W = 40 pfet, and a T of two W = 40 nfets whose middle node a small pfet holds at vdd outside preset. Held, the pfet sees a Vsg of vctl minus vdd and the T's inner nfet a Vgs of minus vctl, so neither conducts, and only junction leakage remains on vctl. The nfets carry the preset while vctl is low, where the pfet has little Vsg, and the pfet completes it.

| Corner, 105 C | vctl 10 ns after preset (from 0.5 V) | vctl after 50 ns | leak into vctl at 0.8 V, held |
|---|---|---|---|
| tt, 1.8 V | 0.891 V | 1.141 V | -0.030 nA |
| ss, 1.71 V | 0.841 V | 1.079 V | -0.030 nA |
| ff, 1.89 V (at -40 C for the preset columns) | 0.953 V | 1.200 V | |

The first filter reached 0.868, 0.822 and 0.926 V in the same 10 ns, so the preset is a little faster than before. These figures come from a design deck of the filter alone (an operating point at 0.8 V and a 50 ns preset pulse), not from a committed bench. The hold bench below gives the droop with every device on vctl.

## vctl monitor

The monitor compares vctl with two taps of a res_high_po divider, an NMOS pair for the high trip (near 1.05 V) and a PMOS pair for the low trip (near 0.66 V). The divider has two more taps, about 2% of vdd inside the outer pair at the top and 5% at the bottom, and search selects them through transmission gates at each comparator's reference input. During band search (search high) a band is accepted only with about 38 mV of vctl in reserve at the top and 88 mV at the bottom, where the bands gain only 0.1 to 0.5 ns/V, so that the reserve covers the 14 to 18 ps that the line drifts over temperature. In track (search low) the outer trips of 0.58 vdd and 0.37 vdd apply.

The hold bench finds all four trips from a 0.7 V/ms ramp on two monitors, one with search low and one with search high.

| Trip, 105 C | tt | ss | ff |
|---|---|---|---|
| monitor_high_trip_v (search low) | 1.0467 V | 0.9935 V | 1.1000 V |
| search_high_trip_v | 1.0080 V | 0.9567 V | 1.0593 V |
| search_low_trip_v | 0.7434 V | 0.7068 V | 0.7799 V |
| monitor_low_trip_v (search low) | 0.6553 V | 0.6231 V | 0.6875 V |

The reserve at the top is 38.7 mV at tt, 36.8 mV at ss and 40.7 mV at ff, since it scales with vdd. At the bottom it is 88.1, 83.7 and 92.4 mV, because every band flattens near the low trip and a band accepted hot must still hold its lock cold there (Logic, Band search). The search_low_trip_v figures come from runs trip-hold-tt, -ss and -ff of the hold bench on the present monitor, and the other trips and the droop from the runs named under Results, which the trip-hold runs repeat within 0.1 mV (droop -3.25, -2.95 and -3.59 mV). The trips at the corners' own temperatures are read by the model bench's monitor deck (Sampled loop model).

## Results

Every figure here is from the schematic. The pump bench (bench `pump`) takes pb from the real bias core and drives every logic input through two bench inverters. Its first analysis (16 ns, clocks running) gives the null skew and its split (see above) and the reset pulse, measured on a fourth PFD and pump with ref_c and fb_c from one pulse source through 50 ohm and two inverters each, between 0.9 V crossings. Its second analysis (560 ns, clocks stopped, steps of up to 200 ps) holds vctl with a source at V_LO = 0.37 vdd and V_HI = 0.58 vdd, drives the pump's inputs through bench inverters, and averages the current over the last 40 ns of each 100 ns state. The step control takes far shorter steps after each switch-over by itself, and the states are otherwise flat. The stopped clock sources of the first analysis get a 10 us period here, because each of their edges is still a breakpoint that cuts the step. With a 20 ps limit and those breakpoints this analysis took 47354 steps and about three quarters of the bench's CPU at tt, with the idle pumps of the null cases solved along with the measured one, and now it takes 2951. The bench then takes 116 s of CPU at tt against 294 s (runs cpu-pump-new3-tt and cpu-pump-old-tt on this machine), and its figures are unchanged but for pump_mismatch_pct (0.2449 against 0.2466%) and the hold leakage, which lies below 1 pA at both step limits (0.23 against 0.59 pA). The hold leakage is measured on a further pump in hold with the PFD outputs at rest, together with a loop filter, at vhi and the corner's own temperature. Every figure comes from

The clocks of the second analysis are now stopped by altering their pulse sources, on the circuit that one reset at the start builds, and the solver is KLU. Measured as the whole `signoff sim` command's user and system time from /usr/bin/time, one thread beside up to seven other runs, the bench took 265 s at tt against 387 s for the form with a second reset and Sparse (runs new-pump-tt and base-pump-tt, commit c2c2600 for the latter); these figures include each circuit build and are not comparable with the 116 s above. Every row read the same, and of the printed figures only the off-state current and the hold leakage moved, in their fourth digit (hold_leak_na 2.2569e-4 against 2.2585e-4). Without the first reset it took 272 s and held 1.1 GB against 0.82 GB (run nr-pump-tt). ss and ff were run in this form only in CI.

    signoff sim signoff/kaytap.toml pump --corner tt -j 1 --out pump4-pump-tt   (also ss, ff)
    signoff sim signoff/kaytap.toml pump --corner ss --at temp=-40 -j 1 --out pump4-pump-ss-40

| Figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| null_skew_ps | 1.38 | 0.16 | 1.89 | -1.07 |
| null_slope_fc_per_ps | 0.218 | 0.220 | 0.217 | 0.123 |
| split_on_ps | -0.26 | 0.07 | -0.22 | 0.18 |
| split_off_ps | 1.34 | 1.80 | 0.79 | 2.81 |
| split_pump_ps | 2.98 | 1.89 | 2.90 | 1.56 |
| ref_to_up_ps | 137.6 | 186.4 | 102.6 | 168.2 |
| fb_to_dn_ps | 142.7 | 191.9 | 106.9 | 175.3 |
| reset_ps | 119.6 | 145.3 | 95.6 | 162.7 |
| i_up_lo_ua | 156.10 | 155.18 | 155.76 | 91.75 |
| i_dn_lo_ua | 156.46 | 156.24 | 155.81 | 92.09 |
| i_up_hi_ua | 155.90 | 155.09 | 155.56 | 91.76 |
| i_dn_hi_ua | 155.79 | 154.85 | 155.51 | 92.19 |
| pump_mismatch_pct | 0.233 | 0.680 | 0.036 | 0.460 |
| hold_leak_na | 0.0006 | 0.0155 | 0.0006 | 0.0006 |
| CPU | 354 s | 397 s | 403 s | 363 s |

The ss -40 C column runs the ss corner's process, supply, resistors and capacitors at -40 C, which is the ss_cold crossing below, where vctl must work from about 0.63 to 0.99 V (the monitor's trips at 1.71 V). With the low-threshold PMOS pairs the same columns were 1.50, 0.53, 1.77 and -1.17 ps of null and 0.247, 0.658, 0.067 and 0.36 % of mismatch (runs pump3-pump-tt, -ss, -ff and pump3-pump-ss_cold), and reset_ps and the currents are within 0.1 uA of them. Every column is at the nominal pump code 01 and comes from the runs named above, on the present pump. With the hold cuts the mismatch rose from 0.013, 0.060 and 0.006 % to 0.25, 0.66 and 0.07 % (low-threshold pairs), all of it at V_LO, where the sink now reads up to 1 uA above the source in the bench's 100 ns one-sided states. This has not been split further. CPU is user plus system time of the run at one thread. The fit's slope near the null (null_slope_fc_per_ps) is printed with the null and is discussed above. hold_leak_out_na gives the leakage with its sign (positive flows out of vctl).

The hold bench (bench `hold`) holds vctl on every device that sits on it in standby: the pump in hold with its inputs at the PFD's rest levels, the filter with preset low, the monitor with search low, the replica bias with line_en low (its steering gate on vctl), the bias core, and 10 fF of wire. One copy starts at vstart = 0.8 V by .ic and floats for 1 ms, and a second copy is held at 0.8 V by a source that gives the current directly (leak_na, positive into vctl). The bench prints vctl_start_v and prints no droop when the start missed 0.8 V by 5 mV or more, so a failed operating point that drops the .ic fails the row instead of passing it. The row held_droop runs it at 105 C on every corner:

    signoff sim signoff/kaytap.toml hold --corner tt --at temp=105 -j 1 --out pump4-hold-tt   (also ss, ff)

| Figure, 105 C | tt | ss | ff |
|---|---|---|---|
| droop_mv | -3.25 | -2.95 | -3.59 |
| leak_na | -0.0146 | -0.0147 | -0.0144 |
| monitor_high_trip_v | 1.0467 | 0.9935 | 1.1000 |
| search_high_trip_v | 1.0080 | 0.9567 | 1.0593 |
| search_low_trip_v | 0.7434 | 0.7068 | 0.7799 |
| monitor_low_trip_v | 0.6553 | 0.6231 | 0.6875 |
| CPU | 4 s | 4 s | 4 s |

With the low-threshold PMOS pairs the droop was -3.27, -2.96 and -3.63 mV (runs pump3-hold-tt, -ss, -ff).

What is left is junction leakage, so it hardly moves with process. The first filter alone leaked 32 nA into vctl at tt and 255 nA at ff at 105 C (see the failure note), and the first pump in hold gave the same droop as the present one when run with the present filter (-3.27 mV at tt and -3.23 mV at ff, 105 C, the hold deck run by plain ngspice with the first pump's netlist and the kit's typical resistor and capacitor models), so the preset switch was the only large leak. The pump's parked switches keep it that way with the clocked drivers, which otherwise leave every switch gate floating in hold. The runs above are on the present pump, whose hold now cuts currents instead of parking gates, and its droop is within 0.01 mV of the previous pump's (-3.26, -2.96 and -3.62 mV).

The arming deck (benches/pfd_arming.sp, run at tt with `ngspice -b pfd_arming.sp` from benches/, with the .lib line in place) releases pfd_en 0.15, 0.45 and 0.85 of a 1.608 ns period after a ref_c edge, with fb_c 100 ps late. The first release falls between the fb_c edge and the next ref_c edge, where a PFD armed at once would pair ref_c with the following fb_c. In each case the first pulse is an up pulse, followed by a dn pulse, as before the balancing. The deck drives both inputs alike, so fb_c now carries the PFD's extra dummy loads without the lock sampler's matching stage on ref_c, and its edge comes later: the up pulse grew from 208 to 229 ps and the dn pulse fell from 117 to 103 ps.

| Release | up_first | first_up_ps | first_dn_ps | first up edge |
|---|---|---|---|---|
| 0.15 T | 1 | 229 | 103 | 18.28 ns |
| 0.45 T | 1 | 229 | 103 | 18.28 ns |
| 0.85 T | 1 | 229 | 103 | 19.89 ns |

## Crossings

Outside the three corners the pump bench runs at six crossings of process, supply, temperature and passives, one corner a run:

    signoff sim benches/crossings/crossings.toml pump --corner ss_cold -j 1 --out pump3-pump-ss_cold   (and the other five)

The present pump gives (runs pump3-pump-<crossing>):

| Crossing | Process, vdd, temp, res/cap | null_skew_ps | split_on / off / pump | pump_mismatch_pct | reset_ps | i_up_lo / i_dn_lo / i_up_hi / i_dn_hi (uA) | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | -1.17 | 0.18 / 2.81 / 1.46 | 0.36 | 162.7 | 91.7 / 92.1 / 91.8 / 91.7 | 452 s |
| ff_low_hot | ff, 1.71 V, 105 C, low | 1.32 | -0.14 / 0.45 / 1.91 | 0.27 | 111.4 | 208.3 / 208.8 / 207.3 / 207.3 | 505 s |
| tt_rc_high | tt, 1.8 V, 27 C, high | 2.00 | -0.26 / 1.33 / 3.59 | 0.45 | 119.5 | 122.4 / 122.9 / 122.3 / 122.3 | 508 s |
| tt_rc_low | tt, 1.8 V, 27 C, low | 0.85 | -0.26 / 1.34 / 2.45 | 0.11 | 119.5 | 207.0 / 207.2 / 206.5 / 206.5 | 460 s |
| ss_rc_low | ss, 1.71 V, 105 C, low | -0.71 | 0.07 / 1.80 / 1.02 | 0.29 | 145.3 | 229.6 / 230.2 / 228.9 / 228.7 | 432 s |
| ff_rc_high | ff, 1.89 V, -40 C, high | 3.87 (missed) | -0.21 / 0.78 / 4.86 | 0.46 | 95.6 | 83.1 / 83.5 / 83.1 / 83.1 | 444 s |

Before the hold cuts the same pump gave (runs pump2-pump-<crossing>):

| Crossing | Process, vdd, temp, res/cap | null_skew_ps | split_on / off / pump | pump_mismatch_pct | reset_ps | i_up_lo / i_dn_lo / i_up_hi / i_dn_hi (uA) | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | -1.86 | 0.18 / 2.82 / 0.78 | 0.062 | 162.7 | 92.1 / 92.1 / 92.0 / 91.9 | 327 s |
| ff_low_hot | ff, 1.71 V, 105 C, low | 1.64 | -0.14 / 0.46 / 2.24 | 0.025 | 111.4 | 209.1 / 209.1 / 207.6 / 207.5 | 321 s |
| tt_rc_high | tt, 1.8 V, 27 C, high | 1.74 | -0.26 / 1.33 / 3.33 | 0.076 | 119.5 | 122.9 / 123.0 / 122.5 / 122.5 | 348 s |
| tt_rc_low | tt, 1.8 V, 27 C, low | 0.43 | -0.26 / 1.34 / 2.03 | 0.014 | 119.5 | 207.8 / 207.8 / 207.0 / 207.0 | 365 s |
| ss_rc_low | ss, 1.71 V, 105 C, low | -0.49 | 0.07 / 1.80 / 1.24 | 0.016 | 145.3 | 230.5 / 230.5 / 229.4 / 229.4 | 382 s |
| ff_rc_high | ff, 1.89 V, -40 C, high | 4.27 (missed) | -0.21 / 0.78 / 5.26 | 0.173 | 95.6 | 83.5 / 83.7 / 83.3 / 83.3 | 354 s |

Every figure is from the schematic. CPU is user plus system time of the whole run at one thread. The pump current follows the bias core's current, which is set for a constant gm rather than a constant current, so at the nominal code it runs from 84 uA (ff_rc_high) to 230 uA (ss_rc_low).

ff_rc_high misses the null by 0.9 ps (1.3 ps before the hold cuts), and all of it is the pump's own part (4.86 ps, 5.26 ps before). It is the crossing with the lowest current and fast edges. The offset there is 0.50 fC a cycle (the null times the slope), against 0.24 fC at tt, so it behaves like a charge offset that the low current turns into more time, and it has not been split further. The previous pump gave 2.58 ps there, with a pump's own part of 2.26 ps (run x-pump-ff_rc_high), so the new drivers trade the 18.8 ps at ss_cold for 1.7 ps more at ff_rc_high. The decks that found the new drivers put ff_rc_high between 3.4 and 7.5 ps for every setting that kept ss_cold within 3 ps (see Mend below). The mismatch at ff_rc_high fell from 1.32 % to 0.17 % with the low-threshold follower.

The previous pump (pfet pull-ups in the up pair's drivers, heads and feet of 8 and 4 um, standard PMOS pairs in both OTAs) gave, in the runs x-pump-<crossing> made with the same command:

| Crossing | Process, vdd, temp, res/cap | null_skew_ps | split_on / off / pump | pump_mismatch_pct | reset_ps | i_up_lo / i_dn_lo / i_up_hi / i_dn_hi (uA) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | -18.78 (missed) | 1.17 / 1.17 / -18.78 | 2.24 (missed) | 161.6 | 92.1 / 94.2 / 92.2 / 92.8 |
| ff_low_hot | ff, 1.71 V, 105 C, low | 2.73 | 2.68 / 0.83 / 0.88 | 0.04 | 110.6 | 209.1 / 209.1 / 207.6 / 207.7 |
| tt_rc_high | tt, 1.8 V, 27 C, high | 1.01 | 1.66 / 0.98 / 0.33 | 0.63 | 118.8 | 122.9 / 123.0 / 122.5 / 123.3 |
| tt_rc_low | tt, 1.8 V, 27 C, low | 0.66 | 1.66 / 0.98 / -0.02 | 0.04 | 118.8 | 207.8 / 207.8 / 207.0 / 207.1 |
| ss_rc_low | ss, 1.71 V, 105 C, low | 0.26 | 2.65 / 1.02 / -1.37 | 0.02 | 144.4 | 230.5 / 230.5 / 229.4 / 229.5 |
| ff_rc_high | ff, 1.89 V, -40 C, high | 2.58 | 1.16 / 0.84 / 2.26 | 1.32 | 95.0 | 83.5 / 83.7 / 83.4 / 84.5 |

Those runs took about 5 minutes each of wall time at one thread, and their logs do not record CPU time.

The decks named below were run with `ngspice -b` in runs pump2-diag-ss_cold and pump2-diag-tt (the variants in subfolders of those runs, written by the scripts of pump2-tools): null.sp (one zero-skew case with ammeters, about 9 CPU s), sat.sp and op.sp (operating points, under 2 CPU s), cur_ss_cold.sp (the bench's current states for one pump, about 60 CPU s), and null_<corner>.sp for the variants (a zero-skew and a +10 ps case, about 10 to 15 CPU s). Where the bench was run on the same pump, the null of these decks is within 1 ps of it (-17.9 against -18.8 ps at ss_cold and 0.92 against 0.96 ps at tt for the previous pump, -2.00 against -1.86 ps at ss_cold and 4.37 against 4.27 ps at ff_rc_high for the present one).

### Slow-cold split of the previous pump

At ss_cold the null skew is -18.8 ps and the pump's own part is all of it, since the on-edge and off-edge parts are both 1.17 ps. We split it with a deck of one PFD and pump case at zero skew, as in the bench, with ammeters between each main switch and vctl (ngspice, ss_cold and tt, about 9 CPU s each). The effective time of a switch is its charge a cycle divided by the pump current.

| Zero-skew case, vctl 0.82 V | tt | ss_cold |
|---|---|---|
| PFD up pulse at vdd/2 | 120.6 ps | 165.3 ps |
| up switch gate (gum) low, at vdd/2 | 133.2 ps | 191.7 ps |
| down switch gate (gdm) high, at vdd/2 | 95.8 ps | 118.5 ps |
| up switch charge a cycle | 14.67 fC | 13.11 fC |
| down switch charge a cycle | 14.94 fC | 9.57 fC |
| pump current | 156.7 uA | 92.0 uA |
| up switch effective time | 93.6 ps | 142.5 ps |
| down switch effective time | 95.3 ps | 104.0 ps |
| up less down, effective | -1.7 ps | +38.5 ps |

The change of 40.2 ps from tt to ss_cold splits into two measured parts. The steering drivers add 35.8 ps of it: the gate pulses differ by 37.4 ps at tt and by 73.2 ps at ss_cold. Each driver is one clocked inverter, so the up switch turns off, and the down switch turns on, on the driver's rising edge, through two W = 8 pfets in series. At ss_cold the pfet threshold is about 0.85 V for the driver and 1.1 V for the larger devices, against a 1.71 V supply, so that edge slows far more than the falling one (PFD output to switch gate: 72 and 76 ps rising, 45 and 28 ps falling), which lengthens the up pulse and shortens the down pulse. The switches' own thresholds give the other 4.4 ps. The up switch conducts only with its gate well below ps less 1.05 V, and it loses 39.6 ps of its gate pulse at tt and 49.2 ps at ss_cold, while the down switch loses 0.5 ps and 14.5 ps. At tt these two large effects cancel to about 1 ps, and that balance does not hold at the slow-cold crossing. The net charge is +3.53 fC a cycle, which at the fitted slope of 0.195 fC/ps gives the -17.9 ps of the deck (the bench's three-point fit gives -18.8 ps).

The pump current falls to 92 uA because the bias core's current falls to 6.29 uA from 10.4 uA at tt (operating point, ss_cold, vctl 0.82 V). The core is a beta multiplier, whose current goes as 1/(mu_p R^2), and at -40 C with res high both factors lower it. No device in the pump's current path leaves saturation (the base source has 0.53 V across it against a saturation voltage of 0.13 V, the sink 0.67 V against 0.10 V).

The 2.24 % mismatch is not a static error. The operating point at ss_cold gives up and down currents within 0.014 % at V_LO and 0.004 % at V_HI. In the bench's 100 ns down-only state at V_LO the dummy node climbs from 0.40 V to 1.00 V and is still moving when the average is taken, and the sink then reads 94.0 uA against 91.9 uA at its operating point. The follower cannot hold the dummy node because its PMOS half is off at ss_cold (its tail has 12 mV across it and passes 15.5 uA of its nominal 150 uA) and its NMOS pair has little range below 0.7 V. The matching OTA's PMOS half is off as well (0.1 uA in its tail), which leaves the matching loop to its NMOS pair alone.

### Mend

The split points at the up pair's pfet pull-up, so we looked for drivers in which every switch turns off on the same kind of edge, and for PMOS pairs that work at ss_cold. The table gives the null of the zero-skew and +10 ps deck (null_<corner>.sp) for the settings tried. The up pair's pull-up and pull-down widths are in um, as are the heads (the feet are half as wide).

| Setting | tt | ss_cold | ff_rc_high | Other corners |
|---|---|---|---|---|
| Previous pump | 0.92 | -17.85 | 2.56 | |
| Two-stage drivers (an inverter ahead of each clocked inverter, up switch from upb, down switch from dn) | 11.01 | 10.15 | not run | ss 13.66, ff 8.55 |
| As above, pfet_01v8_lvt up switches and their copies (W = 16, L = 0.35) | 6.49 | 11.87 | not run | ff 5.26 |
| nfet pull-up 8, pull-down 4, heads 8 and 8 | -3.09 | -17.31 | not run | ss -3.14, ff -2.90 |
| nfet pull-up 8, pull-down 4, heads 8 and 16 | 5.20 | -0.64 | 7.83 | ss 6.72, ff_low_hot 4.12 |
| nfet pull-up 3, pull-down 8, heads 48 and 32 | 1.21 | -1.48 | 3.80 | ss 0.67, ff 1.79, ff_low_hot 1.43, tt_rc_high 1.78 |
| nfet pull-up 2, pull-down 8, heads 48 and 32 | 0.70 | -2.18 | 3.52 | |
| nfet pull-up 2, pull-down 8, heads 48 and 64 | 1.94 | 0.27 | 4.40 | |
| As pull-up 2 and heads 48 and 16, nfet_01v8_lvt down switches | -0.01 | -3.73 | 3.17 | |
| Pull-up 2, heads 48 and 32, lvt PMOS pair in the matching OTA only | not run | not run | 3.44 | |
| Pull-up 2, heads 48 and 32, lvt PMOS pairs in both OTAs (present pump) | 1.02 | -2.00 | 4.37 | |
| As the present pump, follower PMOS pair W = 40 | not run | not run | 4.23 | |

A stronger head in the down pair moves the slow corners toward the down side and narrows the spread between them, and a narrower up pull-up moves every corner toward the up side. Neither narrows the spread between ss_cold and ff_rc_high below about 4 ps. With standard PMOS pairs (pull-up 3, heads 48 and 32) the current deck (cur_ss_cold.sp) still gave 2.2 % at ss_cold, and low-threshold PMOS pairs in both OTAs brought it to 0.06 %. A low-threshold pair in the matching OTA alone left it at 2.2 %, so the follower is what settles the bench's one-sided states.

## Limits

The dummy follower has 150 uA tails at tt, but it cannot carry a whole one-sided pump current, so in the bench's 100 ns states the dummy node settles 0.1 to 0.25 V away from vctl. At ss, 1.71 V and -40 C (92 uA) the current deck on the present pump puts it 0.14 V below vctl in the up-only state and 0.08 V above in the down-only state at V_LO (0.07 and 0.06 V at V_HI), settled within 50 ns. With the long standard PMOS pair the follower there was cut off on one side and the node was still drifting at the end of each state. The short pair works at V_LO but is off near the top of that corner's window, where the follower's NMOS tail (83 uA) carries less than the pump current (92 uA), so in an operating point of the down-only state at 1.02 V the dummy node sits 0.40 V above vctl (0.07 V with the low-threshold pairs, design deck dc.sp in run pump4-design). The bench's 100 ns states at V_HI (0.99 V) still give 0.46 % there. A follower NMOS tail of W = 160 um brought the operating point back to 0.08 V but raised the bench's mismatch at ss to 1.0 % (design decks, variant D of the failure note on the short PMOS pairs), so it was not kept. In lock the up and dn pulses nearly cancel, but long one-sided pulses during acquisition will show a small step on each switch-over.

By design the pump draws about 0.65 mA at tt (not yet measured): 150 uA in the main branch, 150 uA in the replica, 300 uA in the follower, and about 50 uA in the matching OTA and the bias.

The matching loop has not been checked by an AC or step analysis. In the bench it settles without visible ringing, and its currents match to 0.3% across corners.

The null skew is measured at vctl = 0.82 V and one pump code on each corner. It has not been run at the ends of the vctl window or at the other codes, nor under mismatch. It also rests on the lock sampler keeping its present input stages, whose copy the PFD carries on fb_c.

The pump bench took 321 to 382 CPU s a corner in this round's runs, most of it in the 560 ns current analysis, where the idle pumps of the null cases are solved along with the measured one.
