# Reference buffer and duty-cycle corrector

The reference buffer turns the CMOS reference into the complementary drive of the first dummy stage in front of tap 0. The PFD compares tap 0 with the inverted tap 4, so the loop sets the line delay D to T minus the high time of tap 0, and tap 0 must be at 50% duty within 3 ps. The duty-cycle corrector (dcc) limits tap 0 through a differential chain that keeps its p-minus-n crossings, low-passes the limited signal and integrates the difference onto trim until tap 0's high time is T/2.

Trim goes to the buffer's duty trim. On the real line that trim moves tap 0 only for some tens of cycles, because the three AC-coupled dummy stages in front of tap 0 restore their own duty. Once the line has settled, tap 0's duty is set by the line itself (+1.0 ps at ss with trim held at 0.9 V), and what is left of the trim's effect is small and of the opposite sign. The loop therefore has negative feedback only on its fast path and weak positive feedback at DC. The dcc runs at a low loop gain, so it does not ring on the fast path and meets the 3 ps row in the 80-cycle testbench at all three corners, but its trim creeps by 0.1 to 1 mV every 20 cycles, and by extrapolation tap 0 would leave the 3 ps window at ss within about a microsecond. A trim on the gate bias of one side of the last dummy stage has a proper DC slope and is proposed for the line (see "Trim on the last dummy stage").

## ref_buffer

An input inverter sharpens the reference. Its output feeds refd through one more inverter, which is never gated, and a trim stage whose falling edge is starved by an nfet with its gate on trim (W=3 L=0.5, beside a fixed W=0.42 L=1 leg). The rising edge has a fixed starved current. A higher trim speeds the falling edge of the trimmed node, so outp falls earlier and its high time shrinks. Only one edge is trimmed because pfet_01v8 needs about 1 V of source-gate voltage, so a pfet on trim could not share the range.

An inverter restores the trimmed edge before the split into the two outputs. The outp path is an inverter, a NAND with line_en and the output inverter. The outn path has a pass gate in place of the inverter, then a NOR with the inverted line_en and its output inverter. Weak cross-coupled inverters pull the two crossings together. With line_en low the NAND and NOR park outp low and outn high, and the trim stage's rise source is switched off, so nothing toggles except the input inverter and refd.

Trim sweep at tt, 622 MHz, 50% reference, outputs loaded by two W=4 L=0.15 gates and 10 fF each (hand run of a sweep deck kept outside the repository):

| trim (V) | outp high time minus T/2 (ps) |
|---|---|
| 0.7 | +131 |
| 0.8 | +65 |
| 0.9 | +4 |
| 1.0 | -37 |
| 1.1 | -63 |
| 1.2 | -78 |
| 1.4 | -91 |

The no-correction point is near 0.9 V, and plus or minus 65 ps are reached between about 0.8 and 1.1 V. The outp rising crossing leads the outn falling crossing by 2.4 ps and the falling pair differs by 3 to 9 ps (depending on trim), with the crossing at 0.94 to 1.01 V.

| Figure at tt | Value |
|---|---|
| supply current, running, 30 fF loads (previous testbench) | 0.17 mA |
| supply current, running, driving the first dummy stage (dcc testbench) | 0.23 mA |
| supply current, line_en low | 20 uA |

On the two-stage front of the previous testbench, tap 0 moved about 190 ps per volt of trim near 0.9 V at tt, against about 400 to 650 ps/V at the buffer's own output. Through the real line the effect fades within some tens of cycles (see "Trim authority through the real line").

## dcc

The dcc is a limiter on tap 0, a two-pole low-pass and an integrating OTA.

| Part | Devices | Purpose |
|---|---|---|
| input stage (dcc_input), one on every tap | pfet pair W=8 L=0.15, 20 uA tail from pb, 20 kohm res_high_po loads | DC-coupled, so its output crosses where tap0p crosses tap0n. A pfet pair suits the 0.45 to 0.95 V tap common mode. Taps 1 to 4 carry identical stages whose outputs are unused, so every tap carries the same load, about 8 fF a side. |
| second stage | same pair and tail, 20 kohm | gain |
| third stage | same pair and tail, 40 kohm | steers its whole tail, so the mean of o3p minus o3n follows the crossing duty at about 1 mV per ps at 622 MHz |
| low-pass, each side | 50 kohm and 20 fF, then 25 kohm into the OTA gate | two poles near 1 and 2 ns, about 18 mV of differential ripple |
| OTA | pfet pair W=20 L=0.5 on 20 uA, nfet diodes W=8 L=4, output mirrors at an eighth (nfet W=1 L=4, pfet W=1 L=4) | about 0.6 to 1.2 uA of output at full scale |
| integrator | 2 pF of MIM behind 4.5 kohm | sets the loop gain, the zero sits on the 8 ns lag of the last dummy stage's bias network for the proposed line trim |
| trim follower | pfet_01v8_lvt W=4 L=0.5 in its own well, 10 uA from pb | drives trim about 0.6 V above the integrator, so the line's coupling charge never reaches the integrator |

The limiter stages are fast enough to limit at 622 MHz (the last stage swings its full 0.8 V), and its output duty follows tap 0's within about 1 ps. Its filtered mean does not follow its crossings exactly: in the runs split below the filtered difference stood 0.4 to 1.4 mV below what the limiter's crossing duty would give at 1 mV per ps.

The offset of the OTA comes from the drain voltages of its mirrors. With the integrator on trim near 1 V (the line-trim hand runs before the follower, pfet mirror at L=1), the loop balanced with 0.4 mV on the OTA input at ss and 1.3 mV at ff, which left +2.2 ps on tap 0 at ff. The pfet mirror is now L=4, and the follower puts the integrator, and so the sinking device's drain, at 0.3 to 0.5 V, near the nfet diodes, but the balance point of the present dcc was not measured on its own. A cascode on the output devices would remove most of the offset. The random offset of the pairs was not simulated, mismatch samples of the dcc testbench are still to be run, and every mV of offset in the first limiter pair costs about 1.5 ps on tap 0.

The OTA's output reaches the integrator through a transmission gate (W=4 nfet and pfet) that is closed only while line_en is high and hold is low. The sequencer raises hold two clk_div cycles before line_en falls and drops it one clk_div cycle after pfd_en rises at standby exit, so the integrator is frozen while the line stops and restarts. Without that, the restarting line gave the limiter a full-scale error for about 20 cycles and trim ran to the rail (see the failure notes). The OTA keeps running on hold, because switching it on with the switch closed kicked trim. In standby every stage, the OTA and the follower's current source are switched off and the OTA's mirror gates go to their rails, every tap's input stage alike.

| Port | Direction | Meaning |
|---|---|---|
| line_en | in | high runs the limiter, low switches the whole dcc off |
| hold | in | high freezes the integrator, as for the pump |
| tap0p ... tap4n | in | tap 0 is sensed, taps 1 to 4 carry equal input stages |
| trim | out | buffer duty trim, higher shortens the buffer's high time, driven by a follower about 0.6 V above the integrator |

## Testbench

The `dcc` testbench drives the reference through 50 ohm and two inverters into ref_buffer, which drives the real delay_line in band 1, so tap 0 comes out of the three dummy stages with their RC loads exactly as in the top level. Taps 0 and 1 carry their real loads (converters, the two interpolators on taps 0 and 1 at code 8, 8 fF of wire a side, ref_c with 12 fF for the PFD, sampler and wire). Taps 2 to 4 carry the line's own model of a tap's converter and interpolator pairs (106 fF in series with 3.45 kohm a side) and 8 fF of wire. Every tap carries its dcc input stage. The replica bias sets vbn from vctl = 0.84 V. The integrator starts at 0.31 V, which puts trim near 0.9 V, the buffer's no-correction point.

For each of the 48/52, 50/50 and 52/48 references the testbench runs 80 cycles and measures tap 0's high time at every p-minus-n crossing pair. It prints:

| Figure | Meaning |
|---|---|
| tap0_duty_error_ps | absolute mean of tap 0's high time minus T/2 over the last 20 measured cycles (about cycles 59 to 78), once for each duty (row dcc_duty, 3 ps) |
| tap0_duty_error_signed_ps | the same with its sign |
| trim_move_mv | mean trim over the last cycle minus that of the cycle 20 cycles before |
| settle_cycles | cycles from the start after which every cycle's error stays within 1 ps of the settled mean |

With `recovery=1` the same deck adds standby (line_en low for nstandby cycles), a run, a preset (vctl to 0.62 vdd for npreset cycles) and a run, and prints the recovery cycles and final errors after each, and the trim's drift during standby.

The line restarts slowly. With trim held, tap 0 is 308 ps short of T/2 in cycles 4 and 5, crosses T/2 near cycle 11 and is still drifting by several ps a cycle at cycle 20 (tt, hand run of a step deck kept outside the repository). A dcc that integrates from the start sees that as a large error, so the first 20 to 30 cycles of every run are dominated by the line's start and not by the dcc. In the top level the sequencer holds the dcc for the first four clk_div cycles after reset.

## Results

Schematic, `signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1`, the present dcc on the real line with the buffer trim (runs dcc2-final-tt, -ss and -ff). Each cell gives tap0_duty_error_signed_ps, trim_move_mv over the last 20 cycles and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | +0.62, +0.14, 29 | +2.38, +0.42, 54 | +0.57, +0.10, 23 |
| 50/50 | +0.95, +0.29, 30 | +1.31, +0.28, 37 | +1.64, +0.62, 23 |
| 52/48 | +1.29, +0.55, 30 | +0.27, +0.34, 37 | +2.48, +1.01, 24 |

The row dcc_duty (3 ps) is met at all three corners, with 0.5 to 0.6 ps of margin at ss 48/52 and ff 52/48 against the 1 ps we aimed for. The dcc draws 0.149 mA at tt (0.145 mA at ss, 0.152 mA at ff), and the buffer 0.228 mA. Trim moved only from 0.90 V to between 0.87 and 0.92 V, so these figures are mostly the line's own settled duty. The first 20 to 30 cycles are the line's start. Trim still creeps by 0.1 to 1 mV every 20 cycles in the direction that the DC slope below makes self-reinforcing, so the figures hold for the run but are not a steady state. The same testbench run for 400 cycles at ss with the 48/52 reference (hand run of the deck with nsettle=400 and one reference, run dcc2-long-ss, 213 s of CPU) kept tap 0 between +2.2 and +2.4 ps from cycle 40 to cycle 396 while trim crept up by 0.36 mV every 20 cycles. Extrapolating that growth, which we did not simulate, tap 0 would pass 3 ps after roughly another 700 cycles (about 1 us).

The previous dcc (OTA on 40 uA with full-size mirrors, 1.5 pF, 100 kohm first filter resistor) on the same testbench rang on the fast path (runs dcc2-base-tt, -ss and -ff, same command):

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | +2.85, -1.2, 79 | +14.0, -30.0, 79 | +1.00, -1.8, 58 |
| 50/50 | +2.48, -1.9, 79 | +4.16, -21.4, 79 | +1.73, +3.2, 50 |
| 52/48 | +1.78, -1.4, 79 | -2.56, -11.8, 79 | +2.09, +7.6, 50 |

At ss 48/52 tap 0 swung between -323 and +199 ps in the first 20 cycles and was still swinging through +60 ps at the end.

Hold, `signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` (runs dcc2-hold-tt, -ss and -ff), integrator held at 0.45 V for 1 ms in standby: droop +0.45 mV at tt, -1.20 mV at ss (105 C) and +0.60 mV at ff, or 0.9, -2.4 and 1.2 pA on the integrator. At the buffer trim's settled slope that is well under 0.1 ps.

Standby and preset recovery, dcc testbench with recovery=1 at tt and the 50/50 reference only (hand run of the deck with the three-reference loop cut to one, run dcc2-recovery-tt): tap 0 read +0.98 ps before standby, the integrator drifted by -0.20 mV over the 200 standby cycles, tap 0 ended the 60-cycle run after standby at -3.02 ps (recovery_cycles 59, so it never came within 1 ps of the value before standby) and the run after the preset at +1.04 ps (26 cycles). In this timeline hold stays high until 72 cycles after standby exit, which is through the whole run after standby, so the -3.02 ps is the restarted line with trim held and not the dcc. The recovery was not run at ss and ff.

## Error split on the two-stage front

The figures that started this round came from the previous testbench front (two dummy stages and a bank, no RC loads) and the previous dcc (OTA on 40 uA with full-size mirrors, 1.5 pF): 1.27, 2.37 and 3.27 ps at tt and 4.23 to 5.69 ps at ss for the 48/52, 50/50 and 52/48 references, with trim still moving by up to 14 mV. We reran that deck for 240 cycles with a per-cycle printout of tap 0's error, the limiter output's crossing duty, the mean of o3p minus o3n, the mean of fp minus fn and trim (hand runs of a copy of the deck kept outside the repository, tt and ss, one duty a run).

| Reference | tt, 80 cycles | tt, settled | ss, 80 cycles | ss, settled |
|---|---|---|---|---|
| 48/52 | +1.27 | +1.3 (trim 0.863 V) | +4.22 | +1.3 (0.859 V) |
| 50/50 | +2.37 | +1.6 (0.924 V) | +5.69 | +1.5 (0.905 V) |
| 52/48 | +3.27 | +2.0 (1.007 V, still creeping) | +4.32 | +1.8 (0.964 V, still creeping) |

So the unsettled part was -0.0, +0.8 and +1.3 ps at tt and +2.9, +4.2 and +2.5 ps at ss, where the loop still rang with a period of about 45 cycles. The settled part rose with trim by about 0.7 ps over 144 mV at tt, which puts the OTA's DC gain near 200. The settled 50/50 figure splits as follows (mean of cycles 180 to 195 of a 200-cycle run).

| Part | tt | ss |
|---|---|---|
| OTA balance point, mean of fp minus fn at 1 mV per ps | +1.7 | +1.9 |
| filtered mean against the limiter's crossing duty | +0.6 | +0.4 |
| limiter output against tap 0's crossings (sensing point) | -0.7 | -0.7 |
| tap 0, settled | +1.6 | +1.6 |

The OTA part came from the drain voltages of its mirrors with trim near 0.9 V and its finite gain. The limiter kept its output high about 0.7 ps longer than tap 0.

## Trim authority through the real line

The real delay_line puts three AC-coupled dummy stages with tap-like RC loads in front of tap 0, and each of them pulls its output back toward its own duty, over some tens of cycles. We first held trim with a source and stepped it every 14 cycles, reading the duty at the buffer output, at both dummy outputs and at tap 0 in the 10th cycle of each step (50/50 reference, hand runs of a sweep deck kept outside the repository). Those tap 0 readings are therefore transients of the steps.

| trim (V) | buffer (ps) | first dummy (ps) | second dummy (ps) | tap 0, tt (ps) | tap 0, ss (ps) | tap 0, ff (ps) |
|---|---|---|---|---|---|---|
| 0.70 | +139 | +260 | +53 | +4.5 | +37.6 | +4.4 |
| 0.80 | +71 | +133 | +21 | +9.7 | +39.4 | +7.7 |
| 0.90 | +10 | +18 | -4 | +8.1 | +28.2 | +7.2 |
| 1.00 | -32 | -61 | -19 | +5.1 | +18.8 | +3.4 |
| 1.20 | -73 | -137 | -32 | +2.3 | +7.8 | +2.2 |

The columns other than tap 0 are at tt. Held for 200 cycles from the start instead, trim gave the settled tap 0 below (ss, 50/50, one hand run a value, tap 0 steady from about cycle 50 on).

| trim held at (V) | tap 0 from cycle 60 on, ss (ps) |
|---|---|
| 0.7 | -6.3 |
| 0.9 | +1.0 |
| 1.2 | +4.7 |

So the buffer's duty reaches tap 0 only for a while, and the settled slope is +36 to +12 ps/V, the opposite sign of the fast response. The reference duty is lost the same way. The previous dcc, with sixteen times the output current and 1.5 pF, rang on the fast path on the real line (see the results), and the present one keeps the fast loop slow enough, but no sizing of the dcc gives the DC loop the right sign.

## Trim on the last dummy stage

A trim acting after the dummies' duty recovery works. In a copy of the line kept outside the repository, the bias resistor of the inn side of the last dummy stage (xrbn of xdummy3) returns to a trim port instead of gbias, so trim shifts that gate's DC level against the other side. We swept trim by 5 mV steps around gbias (0.579 vdd) with the same sweep deck.

| Corner | trim for T/2 | gbias | slope near T/2 |
|---|---|---|---|
| tt | 1.043 V | 1.043 V | -7.0 ps/mV |
| ss | 0.992 V | 0.991 V | -6.2 ps/mV |
| ff | 1.095 V | 1.095 V | -10.5 ps/mV |

The response is linear to within a few % over plus and minus 150 ps, it holds (the bias is DC), and a higher trim shortens tap 0's high time as before. After a 3 mV step tap 0 settled with a time constant of about 5 cycles (8 ns), which is the 20 kohm bias resistor with the 162 fF coupling capacitor and the pair's gate. Because this slope is several times what the buffer trim gave on the old two-stage front, the dcc was resized for it (see the table above): the output mirrors carry an eighth of the pair current, the integrator has 2 pF behind a 4.5 kohm zero, and the first filter resistor is 50 kohm. With trim tied straight to the bias resistor, the coupling capacitor dumped its charge into the integrator at every common-mode step of the line (12.6 mV of drift at standby entry, tt), so trim is now driven by a follower (see the failure notes).

We ran the dcc testbench on that line copy with trim starting at gbias (hand runs, 80 cycles, three references). Each cell gives tap0_duty_error_signed_ps, trim_move_mv and settle_cycles.

| Reference | tt, no follower | ss, no follower | ff, no follower | tt, follower | ss, follower |
|---|---|---|---|---|---|
| 48/52 | +0.70, -0.30, 79 | -2.05, -0.85, 79 | +3.04, -0.02, 52 | +0.43, -0.84, 79 | -12.15, -3.55, 79 |
| 50/50 | +0.27, -0.33, 61 | -2.07, -0.83, 62 | +2.16, -0.01, 43 | -0.18, -0.84, 79 | -11.16, -3.43, 79 |
| 52/48 | -0.11, -0.19, 59 | -2.12, -0.55, 61 | +1.24, -0.04, 43 | -0.69, -0.50, 79 | -10.25, -2.79, 79 |

The version without the follower (trim on the integrator itself) settled in 43 to 79 cycles, mostly because the line's start kicks the integrator by 15 to 25 mV in the first 10 cycles, but it left 2.1 ps at ss and 3.0 ps at ff 48/52 as static error, and in the recovery run (tt, 48/52) the line's coupling charge moved trim by 12.6 mV during standby, leaving tap 0 22 ps above T/2 after standby and 23.6 ps below after the preset. The follower removes that path, but with it the start kick is no longer partly cancelled by the same coupling charge, and the loop overshot to +170 ps at ss and had not settled in 80 cycles (ff was not completed, and the recovery run with the follower was not made). With the line trim, the dcc's settling from a cold start is set by the line's own start (tap 0 is 300 to 450 ps short of T/2 in cycles 4 to 10 and drifts for another 20 cycles). In the top level the sequencer holds the dcc for four clk_div cycles after reset, which the testbench does not model.

## Closing the dcc on the line trim

We closed the dcc on the last dummy stage's gate bias in a working copy of the blocks and testbenches (the patch is kept outside the repository with the hand decks) and ran it at tt, ss and ff. The design does not yet meet the aim of 1 ps with a settled loop by cycle 40, so the committed blocks still trim the buffer.

The working copy differs from the committed blocks as follows. The last dummy stage takes both gate biases from ports (trimp, trimn), and the dcc drives them from two matched low-Vt followers, trimn from the integrator and trimp from a gated divider at 0.257 vdd, so no correction means integ equal to that divider at every corner and the coupling capacitors' charge never reaches the integrator. The buffer trim sits at half vdd. The dcc testbench holds the dcc for its first 32 cycles, as the sequencer's first preset does (four clk_div cycles of eight reference cycles), and leaves hold low only for the operating point, so the dcc balances the static line and integ starts at its no-correction point at every corner. With a fixed .ic on integ at 0.257 vdd instead, tap 0 sat 20 to 24 ps below T/2 at ff before the release (run dcc3-a-ff), about 2 mV of trim away from the static balance.

### Split of the 80-cycle figure

The figure is the mean of cycles 59 to 78. We ran one reference a run for 100 cycles, once with hold kept high throughout (the line alone with trim at its start point) and once with the loop closed, and read tap 0's crossing error, the limiter output's crossing error and the mean of fp minus fn cycle by cycle (hand runs, dcc3-held and dcc3-h6, the dcc as in the table of results below). These hand runs stop at a different time from the testbench's own, and their figures differ from it by about 0.1 ps.

| Part (ps) | ss 48/52 | ff 52/48 |
|---|---|---|
| line alone, settled, trim at the static balance point | +6.05 | +5.39 |
| line alone, start still settling in cycles 59 to 78 | +0.22 | +0.01 |
| dcc correction in cycles 59 to 78 | -8.84 | -6.81 |
| closed loop, cycles 59 to 78 | -2.57 | -1.41 |

The closed loop's own settled error is the second limit. At ff the loop was settled from cycle 70 on at -1.42 ps, with the limiter output's crossing error at -1.28 ps and the mean of fp minus fn at -0.2 mV, so the filtered mean of the limiter output misses its crossing duty by about 1.1 ps and the OTA's balance point adds little. At ss the 52/48 reference settled flat at -2.0 ps from cycle 55 on. The first limit is the line's start. With the dcc held, tap 0 at ss 48/52 still reads +28 ps at cycle 30 and reaches its settled value only near cycle 50, while the sequencer's hold ends at cycle 32. The loop integrates that tail as if it were lasting, overshoots to -3.6 ps near cycle 54 and then recovers with a time constant of about 25 cycles.

### Loop variants

All variants ran at ss 48/52 and ff 52/48 for 100 cycles (hand runs dcc3-h2 to dcc3-h7). Each cell gives tap 0's extreme after the release at cycle 32 and the value at cycle 78.

| OTA and integrator | ss 48/52 | ff 52/48 |
|---|---|---|
| W=20 pair, mirrors at an eighth, 4.5 kohm and 2 pF (previous sizes), q left floating | -5.3, -2.2 | -15.4, -2.3 |
| the same with q parked and mirrors at a quarter | -15.9, +5.7 | -14.7, -0.7, +9.9 near cycle 58 |
| W=8 pair degenerated by 10 kohm, mirrors at a quarter, 2 kohm | -3.7, -3.2 | -3.1, -1.4 |
| W=6 pair, mirrors at an eighth, 4.5 kohm | -3.6, -1.9 | -2.8, -1.4 |
| W=6 pair, mirrors at a quarter, 2.25 kohm | -11.1, +0.1 | -6.8, -2.4 |

The loop gain spreads by about three between ss and ff. The line trim's slope goes from 6.2 to 10.5 ps/mV, and the OTA's transconductance near weak inversion rises in the cold. The lags of the stage's bias network (about 8 ns), the two-pole filter and the OTA's long mirrors keep the closed loop's time constant at roughly 10 cycles at ff before it rings, which leaves about 25 cycles at ss. The degenerated pair evens the spread out but lowers the OTA's transconductance enough that the offset from its mirrors' drain voltages left f at -3 to -5 mV at ss. From the second variant on, the output switch is minimum size and q is parked on a divider at integ's level while the switch is open. That did not remove the step of about 2 mV on trimn at release (ff). About half of it is the zero resistor carrying the OTA's current (integ sat 1 mV above the capacitor right after release), and the rest is the integrator's own ramp and the followers' ripple, so the step is the loop's proportional path and not charge from q.

### Results of the working copy

`signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1` on the working copy with the W=6 pair, mirrors at an eighth, 4.5 kohm and 2 pF (runs dcc3-b-tt, -ss and -ff, schematic). Each cell gives tap0_duty_error_signed_ps, trim_move_mv over the last 20 cycles and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | -0.70, -0.17, 53 | -2.44, -0.39, 45 | +0.60, -0.05, 54 |
| 50/50 | -1.02, -0.23, 39 | -2.22, -0.46, 46 | -0.54, -0.03, 49 |
| 52/48 | -1.29, -0.04, 40 | -1.96, -0.05, 48 | -1.39, -0.03, 52 |

The row dcc_duty reads met at every corner, but with 0.56 ps of margin at ss and not settled there. trim_move_mv on the line trim carries about 0.3 mV of noise from the followers' ripple (about 10 mV at 622 MHz on each of trimp and trimn) even with the integrator held. The dcc drew 0.175 mA at tt (0.168 mA at ss, 0.183 mA at ff).

Hold, `signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` on the working copy (runs dcc3-hold-tt, -ss and -ff): +0.46, +0.62 and +0.60 mV over 1 ms. At the line trim's slope that is 3 to 6 ps of tap 0 after 1 ms of standby, against well under 0.1 ps on the buffer trim, so the hold leakage matters again with a DC-holding trim.

The same testbench run for 300 cycles at ss with the 48/52 reference (hand run of the deck with nsettle=300 and one reference, run dcc3-long-ss) settled at -0.5 ps from about cycle 140 and stayed there to cycle 298 (-0.48 ps over the last 20 cycles), with trim moving by +0.003 mV over those cycles. The creep of the buffer trim is gone, and the slow part of the figure above is the loop still recovering from the line's start.

Standby and preset recovery, dcc testbench with recovery=1 and one reference a run (hand runs dcc3-recovery-tt at 50/50, -ss at 48/52 and -ff at 52/48). The integrator drifted by -0.31, -0.33 and -0.30 mV over the 200 standby cycles, or about +2 ps of tap 0. After standby exit tap 0 did not cross at all for 23 to 33 cycles, and the line was still swinging by 10 to 18 ps when the preset began 60 cycles after exit, with hold still high. So the run after standby shows the line's restart and not the dcc, and standby_recovery_cycles reads 59 at every corner. After the preset's release the dcc (released 12 cycles into the preset) brought tap 0 within 3 ps of its final value for good after 32 cycles at tt, 36 at ss and 32 at ff, where tap 0 was within 1 ps after 17 cycles and dipped to -6.4 ps once more near cycle 30. The final errors were -0.47, -0.82 and -1.68 ps, and within 1 ps of them after 35 cycles at tt but not within the 60-cycle run at ss and ff (preset_recovery_cycles 35, 59 and 59).

### Runs of the line-trim round

All runs are of the schematic, one ngspice thread each. Hand runs use copies of the testbench decks with the corner models of signoff.

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| first closed loop, .ic on integ at 0.257 vdd | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` on the working copy (dcc3-a) | ss, ff | 149, 186 s |
| line alone, hold kept high | hand deck, 100 cycles, one reference (dcc3-held) | ss, ff | 58, 71 s |
| loop variants | hand deck, 40 to 120 cycles, one reference (dcc3-h1 to dcc3-h7) | ss, ff | 36 to 78 s |
| working copy, final sizes | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` (dcc3-b) | tt, ss, ff | 134, 140, 191 s |
| hold | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` (dcc3-hold) | tt, ss, ff | 1.4 to 1.7 s |
| working copy, 300 cycles | dcc testbench, nsettle=300, 48/52 only (dcc3-long-ss) | ss | 175 s |
| standby and preset recovery | dcc testbench, recovery=1, one reference (dcc3-recovery) | tt, ss, ff | 240, 222, 267 s |

The line testbench was not run, because the line change was not committed.

## Runs of the buffer-trim round

All runs are of the schematic (no layout exists), one ngspice thread each. Hand runs use copies of the testbench decks with the corner models of signoff and are kept outside the repository.

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| present dcc, real line | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` | tt, ss, ff | 140, 159, 228 s |
| previous dcc, real line | the same, before the dcc change | tt, ss, ff | 119, 113, 170 s |
| hold | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` | tt, ss, ff | 1.5 to 1.9 s |
| standby and preset recovery | dcc testbench with recovery=1, 50/50 only | tt | 260 s |
| error split, two-stage front | previous testbench and dcc, 240 cycles, one reference a run | tt, ss | 72 to 93 s |
| trim steps, real line | 13 steps of 14 cycles, one reference a run | tt (three references), ss, ff | 72 to 132 s |
| trim held, real line | 200 cycles at 0.7, 0.9 and 1.2 V | ss | 127 to 154 s |
| present dcc, real line, 400 cycles | dcc testbench, 48/52 only | ss | 213 s |
| line trim steps | 13 steps of 5 mV | tt, ss, ff | 91 to 130 s |
| dcc variants on the line trim | 80 cycles, one reference a run, eight variants | ss, ff | 42 to 131 s |
| line trim, full testbench | three references, with and without the follower | tt, ss, ff | 131 to 216 s |

## Tap 0's duty error before the change

The previous dcc low-passed tap0p and tap0n (90 kohm and 0.2 pF a side) and nulled the difference of their means with a 5 pF integrator, a loop time constant of about 120 ns. Its 20.3 ps on tap 0 in the loop run splits into the parts below.

| Part | Size | Source |
|---|---|---|
| Waveform shape: crossing duty where the mean of tap0p minus tap0n is zero | +3.0 ps | dcc bench with tap 0's real loads, tt, first run of the new testbench, whose trim wandered from 0.90 to 1.29 V, fit of crossing error against mean over 17 windows of 5 cycles (4.2 ps per mV, means from -9.3 to -6.8 mV, so the zero point is extrapolated) |
| Mean left by a loop that had not settled | 5.6 mV of mean, the remaining 17 ps | loop bench, tt, 220 cycles (trim still rising 2.7 mV over the last 20 cycles) |
| Systematic OTA offset | 0.14 mV, about 0.6 ps | operating point at 0.9 V of trim |

So even a settled loop of that kind would have left about 3 ps from the shape of tap 0 alone. Sensing ref_c instead does not work either, because the converter holds its own output duty (see the failure notes): in the bench ref_c was 74 ps short of T/2 high while tap 0 was 26 ps short.
