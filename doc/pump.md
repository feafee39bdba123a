# PFD, charge pump and loop filter

## PFD

The PFD (`pfd`) is a tristate detector built from two dynamic edge cells and one reset gate. Each cell has an armed node that charges while its clock is low, and a node qb that an NMOS stack (clock on top, armed node below) pulls low on the next rising clock edge. up is qb inverted. When both qb nodes are low, an OAI21 gate raises rst, which clears both armed nodes at once and, one inverter later, pulls both qb nodes back high. The simultaneous up and dn pulse is therefore three gate delays long, long enough for the outputs to reach full swing, so there is no dead zone. A cell that has just been reset cannot fire again until its clock has gone low, so an edge that arrives during reset is lost, as in any tristate PFD.

The complements come from the same qb node: upb through two inverters and up through an always-on pass gate and one inverter, so their edges are within about 10 ps of each other at tt. All four outputs are inverters of W = 2/4 um, and each drives one equal steering driver in the pump.

Both inputs carry the same gates. fb_c drives copies of the arming clock's input inverter and of the lock sampler's slow offset stage (an inverter of 0.42/0.84 um at L = 0.28 um), which the sampler hangs on ref_c only. A slower edge fires an edge cell later, so without these copies ref_c's extra load alone moved the null by about 6 ps. If the sampler's input stages change, these copies must follow.

The qb and armed nodes are dynamic for at most one reference period. When the PFD is not armed they are driven, so a stopped clock in standby does no harm.

### Arming

pfd_en goes through a static master-slave flop that captures on the falling edge of ref_c and is cleared asynchronously while pfd_en is low. Its output (armed) enters the OAI21, so the edge cells are held in reset until the flop's output goes high. The first ref_c edge that the PFD can see is therefore the one after a falling edge, and the fb_c edge it pairs with is the one that follows. Dropping pfd_en disarms at once, with no clock needed.

## Charge pump

The up source is a bank of PMOS devices on vdd (100 uA, plus 50 uA on pump0 and 100 uA on pump1) whose drain node (ps) is steered either into vctl or into a dummy node (dum). The down sink is a single NMOS of W = 40 um, L = 1 um whose drain is steered the same way by dn and dnb. A follower holds the dummy node at vctl, so the sources always see about the same drain voltage.

Each of the four steering switches has its own driver, and the four drivers are one cell: a clocked inverter (pfet 8 um and nfet 4 um, each stacked with a head or foot of the same size) whose head and foot open in hold. up drives the up switch's driver and upb its twin's, dnb drives the down switch's driver and dn its twin's. Every switch gate carries one W = 16 pfet gate and one W = 4 nfet gate, the one that is not a switch being a dummy with its source and drain on dum. The PFD therefore sees four equal loads, and both pairs steer at the crossing of a signal from the PFD's pass-gate path with one from its inverter path, one gate later. Before this the PFD drove the W = 16 pfet pair and the W = 4 nfet pair directly (see the split below).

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

The OTAs need inputs from about 0.6 to 1.3 V. With thresholds near 0.65 V (NMOS) and 1 V (PMOS), neither pair alone covers that, so each OTA has an NMOS pair with a PMOS mirror and a PMOS pair with an NMOS mirror, whose outputs are tied together. The NMOS pair works above about 0.75 V and the PMOS pair below about 0.65 V, and in between both run with reduced current.

### Hold

hold parks every bias instead of breaking a supply: pbl is pulled to vdd (sources and PMOS tails off), the NMOS tail bias and the sink gate are pulled to vss, and the pb unit that feeds the local bias is cut off. hold also opens the four steering drivers, whose small pulls then park every switch off, and pulls ps to vss and the sink's drain (ns) to vdd. The switches on vctl then see a Vgs of about minus vctl rather than zero, which matters at 105 C, where a W = 16 switch at a Vgs of zero with 1 V across it leaks tens of nA. Only the off sources' and sink's leakage flows during hold. Series supply switches were tried first and gave unequal drops in the main and replica branches.

## Null skew

The loop settles where the PFD and pump give zero net charge a cycle, so any input skew at which that happens becomes static phase error. The pump bench finds it from three PFD and pump cases as in the IP, each with its clocks from a pulse source through 50 ohm, two bench inverters and an inverter like the converter's output stage, 6 fF of wire and the lock sampler's input stages on ref_c and fb_c, and vctl held at 0.82 V. The source skews are -10, 0 and +10 ps. The bench measures the skew at the PFD pins (rising fb_c minus rising ref_c at vdd/2) and the charge into vctl over cycles 7 and 8, and fits a line. null_skew_ps is its zero, positive when fb_c must come after ref_c.

The null splits into three measured parts that add up to it: the on-edge part (ref_c to the crossing of up and upb, less fb_c to the crossing of dn and dnb), less the off-edge part (the crossing of up and upb at reset, less that of dn and dnb), plus the pump's own part (the rest, which is charge injection, clock feedthrough and the charge of the pump's inner nodes, expressed in ps). The bench prints them for the zero-skew case as split_on_ps, split_off_ps and split_pump_ps.

| Part, tt | First PFD and pump | Now |
|---|---|---|
| ref_c to up (vdd/2) | 146.2 ps | 143.7 ps |
| fb_c to dn (vdd/2) | 119.8 ps | FBDN_TT ps |
| on-edge part | +22.0 ps | +1.66 ps |
| off-edge part (subtracted) | 8.6 ps | 0.98 ps |
| pump's own part | +1.3 ps | -0.05 ps |
| null skew | 14.7 ps | 0.63 ps |

At ss the null is 1.28 ps and at ff 1.96 ps (see Results). At ff, which runs at -40 C, the pump's own part grows to 1.64 ps while the edge parts stay near 1 ps, so that is where the margin to 3 ps is smallest.

The first column comes from a design deck with the same input stages (not kept), the second from the pump bench at tt. The first design's null of 14.7 ps at the pins is a little above the 11.0 ps found with clean edges, because the lock sampler's extra stage on ref_c slows ref_c's edge. Most of it was the on-edge part, the W = 16 pfet pair on up and upb against the W = 4 nfet pair on dn and dnb, and a further 6 ps came from the unequal loads on ref_c and fb_c. The pump's own part was small in both.

Near the null the net charge changes by about 0.40 fC a cycle for each ps of skew, more than the DC current of about 157 uA would give (0.157 fC/ps). The pulses near the null are only the reset pulse long, and we have not yet split where the extra gain comes from. The model should take its gain near lock from null_slope_fc_per_ps rather than from the DC current.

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

The monitor compares vctl with two taps of a res_high_po divider, an NMOS pair for the high trip (near 1.05 V) and a PMOS pair for the low trip (near 0.66 V). The divider has two more taps, each about 2% of vdd inside the outer pair, and search selects them through transmission gates at each comparator's reference input. During band search (search high) a band is accepted only with about 38 mV of vctl in reserve at both ends, which at |K_DL| of 1 to 1.7 ns/V covers the 22 ps that the line drifts over temperature. In track (search low) the outer trips of 0.58 vdd and 0.37 vdd apply.

The hold bench finds all four trips from a 0.7 V/ms ramp on two monitors, one with search low and one with search high.

| Trip, 105 C | tt | ss | ff |
|---|---|---|---|
| monitor_high_trip_v (search low) | 1.0467 V | 0.9935 V | 1.1000 V |
| search_high_trip_v | 1.0080 V | 0.9567 V | 1.0593 V |
| search_low_trip_v | 0.6943 V | 0.6600 V | 0.7283 V |
| monitor_low_trip_v (search low) | 0.6553 V | 0.6231 V | 0.6875 V |

The reserve is 38.7 and 38.9 mV at tt, 36.8 and 36.9 mV at ss and 40.7 mV at both ends at ff, since it scales with vdd. These come from the hold bench at 105 C (the runs named under Results), and the trips at the corners' own temperatures were not run.

## Results

Every figure here is from the schematic. The pump bench (bench `pump`) takes pb from the real bias core and drives every logic input through two bench inverters. Its first analysis (16 ns, clocks running) gives the null skew and its split (see above) and the reset pulse, measured on a fourth PFD and pump with ref_c and fb_c from one pulse source through 50 ohm and two inverters each, between 0.9 V crossings. Its second analysis (560 ns, clocks stopped) holds vctl with a source at V_LO = 0.37 vdd and V_HI = 0.58 vdd, drives the pump's inputs through bench inverters, and averages the current over the last 40 ns of each 100 ns state. The hold leakage is measured on a further pump in hold with the PFD outputs at rest, together with a loop filter, at vhi and the corner's own temperature. Every figure comes from

    signoff sim signoff/kaytap.toml pump --corner tt   (also ss, ff)

| Figure | tt | ss | ff |
|---|---|---|---|
| null_skew_ps | 0.96 | 1.28 | 1.96 |
| null_slope_fc_per_ps | 0.319 | 0.332 | 0.318 |
| split_on_ps | 1.66 | 2.64 | 1.15 |
| split_off_ps | 0.99 | 1.03 | 0.83 |
| split_pump_ps | 0.29 | -0.33 | 1.64 |
| ref_to_up_ps | 143.7 | 193.8 | 107.4 |
| fb_to_dn_ps | 141.9 | 191.1 | 106.2 |
| reset_ps | 118.8 | 144.4 | 95.0 |
| i_up_lo_ua | 156.74 | 155.88 | 156.48 |
| i_dn_lo_ua | 156.76 | 155.99 | 156.45 |
| i_up_hi_ua | 156.16 | 155.23 | 155.88 |
| i_dn_hi_ua | 156.45 | 155.53 | 156.31 |
| pump_mismatch_pct | 0.18 | 0.19 | 0.28 |
| hold_leak_na | 0.0006 | 0.016 | 0.0006 |

Every column is at the nominal pump code 01. Every column comes from this round's runs on the merged design. The fit's slope near the null (null_slope_fc_per_ps) is printed with the null and is discussed above. hold_leak_out_na gives the leakage with its sign (positive flows out of vctl).

The hold bench (bench `hold`) holds vctl on every device that sits on it in standby: the pump in hold with its inputs at the PFD's rest levels, the filter with preset low, the monitor with search low, the replica bias with line_en low (its steering gate on vctl), the bias core, and 10 fF of wire. One copy starts at vstart = 0.8 V by .ic and floats for 1 ms, and a second copy is held at 0.8 V by a source that gives the current directly (leak_na, positive into vctl). The bench prints vctl_start_v and prints no droop when the start missed 0.8 V by 5 mV or more, so a failed operating point that drops the .ic fails the row instead of passing it. The row held_droop runs it at 105 C on every corner:

    signoff sim signoff/kaytap.toml hold --corner tt --at temp=105   (also ss, ff)

| Figure, 105 C | tt | ss | ff |
|---|---|---|---|
| droop_mv | -3.27 | -2.96 | -3.62 |
| leak_na | -0.0146 | -0.0147 | -0.0144 |
| monitor_high_trip_v | 1.0467 | 0.9935 | 1.1000 |
| search_high_trip_v | 1.0080 | 0.9567 | 1.0593 |
| search_low_trip_v | 0.6943 | 0.6600 | 0.7283 |
| monitor_low_trip_v | 0.6553 | 0.6231 | 0.6875 |

What is left is junction leakage, so it hardly moves with process. The first filter alone leaked 32 nA into vctl at tt and 255 nA at ff at 105 C (see the failure note), and the first pump in hold gave the same droop as the present one when run with the present filter (-3.27 mV at tt and -3.23 mV at ff, 105 C, the hold deck run by plain ngspice with the first pump's netlist and the kit's typical resistor and capacitor models), so the preset switch was the only large leak. The pump's parked switches keep it that way with the new drivers, which otherwise leave every switch gate floating in hold.

The arming deck (benches/pfd_arming.sp, run at tt with `ngspice -b pfd_arming.sp` from benches/, with the .lib line in place) releases pfd_en 0.15, 0.45 and 0.85 of a 1.608 ns period after a ref_c edge, with fb_c 100 ps late. The first release falls between the fb_c edge and the next ref_c edge, where a PFD armed at once would pair ref_c with the following fb_c. In each case the first pulse is an up pulse, followed by a dn pulse, as before the balancing. The deck drives both inputs alike, so fb_c now carries the PFD's extra dummy loads without the lock sampler's matching stage on ref_c, and its edge comes later: the up pulse grew from 208 to 229 ps and the dn pulse fell from 117 to 103 ps.

| Release | up_first | first_up_ps | first_dn_ps | first up edge |
|---|---|---|---|---|
| 0.15 T | 1 | 229 | 103 | 18.28 ns |
| 0.45 T | 1 | 229 | 103 | 18.28 ns |
| 0.85 T | 1 | 229 | 103 | 19.89 ns |

## Limits

The dummy follower has 150 uA tails, but near V_LO its NMOS pair is nearly off, so it cannot hold the dummy node under a one-sided pump current that lasts many cycles. In the bench's 100 ns states the dummy node runs 0.1 to 0.25 V away from vctl, and the shared bias takes a few tens of ns to recover afterwards. In lock the up and dn pulses nearly cancel, and the measured matching is unaffected, but long one-sided pulses during acquisition will show a small step on each switch-over.

By design the pump draws about 0.65 mA at tt (not yet measured): 150 uA in the main branch, 150 uA in the replica, 300 uA in the follower, and about 50 uA in the matching OTA and the bias.

The matching loop has not been checked by an AC or step analysis. In the bench it settles without visible ringing, and its currents match to 0.3% across corners.

The null skew is measured at vctl = 0.82 V and one pump code on each corner. It has not been run at the ends of the vctl window or at the other codes, nor under mismatch. It also rests on the lock sampler keeping its present input stages, whose copy the PFD carries on fb_c.

The pump bench takes about 15 to 20 CPU minutes a corner, most of it in the 560 ns current analysis, where the idle pumps of the null cases are solved along with the measured one.
