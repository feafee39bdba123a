# PFD, charge pump and loop filter

## PFD

The PFD (`pfd`) is a tristate detector built from two dynamic edge cells and one reset gate. Each cell has an armed node that charges while its clock is low, and a node qb that an NMOS stack (clock on top, armed node below) pulls low on the next rising clock edge. up is qb inverted. When both qb nodes are low, an OAI21 gate raises rst, which clears both armed nodes at once and, one inverter later, pulls both qb nodes back high. The simultaneous up and dn pulse is therefore three gate delays long, long enough for the outputs to reach full swing, so there is no dead zone. A cell that has just been reset cannot fire again until its clock has gone low, so an edge that arrives during reset is lost, as in any tristate PFD.

The complements come from the same qb node: upb through two inverters and up through an always-on pass gate and one inverter, so their edges are within about 10 ps of each other at tt. All four outputs are inverters of W = 2/4 um, sized for the pump's switch gates.

The qb and armed nodes are dynamic for at most one reference period. When the PFD is not armed they are driven, so a stopped clock in standby does no harm.

### Arming

pfd_en goes through a static master-slave flop that captures on the falling edge of ref_c and is cleared asynchronously while pfd_en is low. Its output (armed) enters the OAI21, so the edge cells are held in reset until the flop's output goes high. The first ref_c edge that the PFD can see is therefore the one after a falling edge, and the fb_c edge it pairs with is the one that follows. Dropping pfd_en disarms at once, with no clock needed.

## Charge pump

The up source is a bank of PMOS devices on vdd (100 uA, plus 50 uA on pump0 and 100 uA on pump1) whose drain node is steered either into vctl (upb low) or into a dummy node (up low). The down sink is a single NMOS of W = 40 um, L = 1 um whose drain is steered the same way by dn and dnb. A follower holds the dummy node at vctl, so the sources always see about the same drain voltage.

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

hold parks every bias instead of breaking a supply: pbl is pulled to vdd (sources and PMOS tails off), the NMOS tail bias and the sink gate are pulled to vss, and the pb unit that feeds the local bias is cut off. No current flows in the pump during hold. Series supply switches were tried first and gave unequal drops in the main and replica branches.

## Loop filter

The filter is four MIM plates of 22.5 um by 22.5 um (2025 um2, about 4 pF) from vctl to vss. preset drives a PMOS switch (W = 4 um, L = 0.5 um) from vdd through an inverter. From 0.5 V the switch brings vctl to V_HI in 14.5 ns and to 0.95 vdd in 47 ns at ss (1.71 V, 105 C).

## Results

The pump bench (bench `pump`) holds vctl with a source at the vctl monitor's trip points V_LO = 0.37 vdd and V_HI = 0.58 vdd (params vlo and vhi). It drives the pump's inputs through bench inverters, takes pb from a diode with an ideal 10 uA sink, and averages the current over the last 40 ns of each 100 ns state. The reset pulse is measured on a PFD that drives a second pump, with ref_c and fb_c from one pulse source through 50 ohm and two inverters each. The hold leakage is measured on a third pump with hold high and the PFD inputs low, together with a loop filter, at vhi. Every figure comes from

    signoff sim signoff/kaytap.toml pump --corner tt   (also ss, ff)

| Figure | tt | ss | ff |
|---|---|---|---|
| i_up_lo_ua | 150.97 | 152.56 | 149.09 |
| i_dn_lo_ua | 150.99 | 152.68 | 149.08 |
| i_up_hi_ua | 150.41 | 151.93 | 148.53 |
| i_dn_hi_ua | 150.73 | 152.24 | 149.01 |
| pump_mismatch_pct | 0.21 | 0.20 | 0.32 |
| reset_ps | 112 | 138 | 91 |
| hold_leak_na | 0.0006 | 0.023 | 0.0005 |

The reset pulse is taken between 0.9 V crossings. hold_leak_out_na gives the leakage with its sign (positive flows out of vctl). Because the bench's pb comes from an ideal 10 uA sink, the currents do not show how the core's current moves over the corners.

The arming deck (benches/pfd_arming.sp, run at tt with `ngspice -b pfd_arming.sp` from benches/, with the .lib line in place) releases pfd_en 0.15, 0.45 and 0.85 of a 1.608 ns period after a ref_c edge, with fb_c 100 ps late. The first release falls between the fb_c edge and the next ref_c edge, where a PFD armed at once would pair ref_c with the following fb_c. In each case the first pulse is an up pulse of 208 ps (the 100 ps lag plus the 117 ps reset pulse at these edges), followed by a dn pulse of 117 ps.

| Release | up_first | first_up_ps | first_dn_ps | first up edge |
|---|---|---|---|---|
| 0.15 T | 1 | 208 | 117 | 18.28 ns |
| 0.45 T | 1 | 208 | 117 | 18.28 ns |
| 0.85 T | 1 | 208 | 117 | 19.89 ns |

## Limits

The dummy follower has 150 uA tails, but near V_LO its NMOS pair is nearly off, so it cannot hold the dummy node under a one-sided pump current that lasts many cycles. In the bench's 100 ns states the dummy node runs 0.1 to 0.25 V away from vctl, and the shared bias takes a few tens of ns to recover afterwards. In lock the up and dn pulses nearly cancel, and the measured matching is unaffected, but long one-sided pulses during acquisition will show a small step on each switch-over.

By design the pump draws about 0.65 mA at tt (not yet measured): 150 uA in the main branch, 150 uA in the replica, 300 uA in the follower, and about 50 uA in the matching OTA and the bias.

The matching loop has not been checked by an AC or step analysis. In the bench it settles without visible ringing, and its currents match to 0.3% across corners.
