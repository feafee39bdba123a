# Closed loop

The loop bench closes kaytap at 622 MHz with every analog block on transistors. The top level `spice/kaytap.sp` is instantiated as it stands, with the logic's outputs (band, pump code, preset, hold, pfd_en, line_en, the interpolator codes) held by static levels through bench inverters and its status outputs loaded by inverters. The reference comes from a PWL source with 40 ps edges through 50 ohm and two bench inverters, and each sampling clock drives the gate of an nfet of W = 10 um plus 10 fF of wire, as the sampling switch of one sub-converter would. The IP has its own supply source, so the supply power excludes the bench's drivers.

## How a run goes

`python3 -m kaytap.loopbench` is the bench's command. signoff runs it once a corner with the corner's model header and the netlist of every block.

1. The line, its bias, the reference path and the real tap loads (a converter and two interpolator pairs on every tap) run open loop with vctl ramped from 0.60 vdd to 0.35 vdd, once in each band. From the delay of every cycle the bench picks the band whose 804 ps point lies nearest the middle of the vctl window between the monitor's trips (0.37 vdd and 0.58 vdd, less 20 mV each), and the vctl at which the line is 50 ps slow. This stands in for the band search of the logic, which is not built yet.
2. The closed loop starts from that band and vctl (`.ic` on the filter node), runs 120 reference cycles, takes a 50 ps step of the reference phase and runs 100 more.
3. The measurement code reads tap 0, tap 4, vctl and the supply current and prints the figures below.

| Figure | Meaning |
|---|---|
| locked | 1 when over the last 20 cycles every error lies within 50 ps, the errors span 10 ps or less, the mean of the last 10 is within 2 ps of the 10 before, and vctl moves 2 mV or less |
| phase_error_ps | absolute mean of the error over the last 20 cycles, the error being tap 4 rising minus tap 0 rising minus T/2 |
| phase_error_before_step_ps | the same over the 20 cycles before the step |
| vctl_drift_mv | the largest move of vctl over the last 20 cycles |
| settle_cycles | cycles after the step until the error stays within 5 ps of its final mean |
| power_mw | supply power of the IP over the last 20 cycles, with four outputs loaded |
| start_band, start_vctl_v | start point of the closed run, from the open-loop search |
| cpu_s, start_cpu_s | CPU time of the closed run and of the search |

The absolute value in phase_error_ps matters: a line that settles 60 ps too fast must fail the 25 ps row as surely as one 60 ps too slow. The vctl condition in locked matters too, because a loop pinned at the end of its range also shows a flat error. An early run chose a band that could not reach 804 ps, pumped vctl to the bottom of its range, and still read as locked on its errors alone.

The tests in `tests/test_loop.py` and `tests/test_start.py` check these figures on edges of known delay, with early and late lines, swapped taps and both orders of a pick.

## Results

Runs of the committed design, schematic, from `signoff run signoff/kaytap.toml` in CI. A `signoff sim` run at ff gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| phase_error_ps (after the step) | 20.5 | 49.6 | 35.6 |
| vctl_drift_mv | 0.71 | 0.25 | 0.20 |
| power_mw | 8.94 | 8.01 | 10.87 |
| start_band | 1 | 0 | 2 |
| cpu_s | 827 | 746 | 2050 |
| start_cpu_s | 408 | 338 | 897 |

At ff the DC operating point of the whole loop does not converge by gmin or source stepping, and ngspice falls back to its transient operating point, which drops the `.ic` on the filter node. That run therefore starts from vctl = 0, the maximum-delay end, instead of 50 ps from lock. The line is then longer than a period, the bench pairs the wrong edges for the first 130 cycles (phase_error_before_step_ps reads 5632 ps there and means nothing), and the loop pumps up and locks about 170 cycles in, at vctl = 0.93 V. So the loop acquires from the far end of the band at ff, but the run is not the one the bench intends, and the start at ff stays open until the operating point converges.

The loop reaches and holds lock at every corner. The static phase error meets the 25 ps row at tt, with little margin, and misses it at ss and ff. Earlier runs of 300 cycles, before the run was cut to 220, gave 20.7 ps at tt and 48.4 ps at ss. Reading the taps of the earlier 300-cycle tt run shows where it comes from. The line's inner stages restore the duty cycle, so tap 4 is within 1.3 ps of 50%, and the loop settles where tap 4's falling edge, through the fb_c converter, meets the next tap 0 rising edge through the ref_c converter. The line delay then differs from T/2 by the difference of the two converters' delays. In the loop tap 4 swings about half as far as tap 0 (0.17 against 0.34 V pp differential at tt), and the converter's delay still follows the swing, so ref_c comes about 19 ps late against fb_c. Equal tap swings, or a converter whose delay does not follow the swing, will remove most of the error.

A run with a 48/52 reference at tt (`python3 -m kaytap.loopbench --duty 0.48`, run by hand with the tt header and netlist) settles with D 20.0 ps above T/2, against 20.7 ps with 50/50. The dcc holds tap 0 at 11.7 ps above T/2 there, so the 32 ps of reference duty error hardly reaches the line. The dcc's own residual of 12 to 19 ps on tap 0 is above its 3 ps budget, and through the converter's AC coupling it does reach the static phase error, as the arming runs below show.

## Start-up from preset and the arming flop

Preset now pulls vctl to 0.62 vdd rather than to vdd. An early run from a preset to vdd slewed down at a fraction of the pump current, because at that vctl the up source has no headroom and the matching amplifier brings the down current down with it; vctl took 230 cycles to reach the window. At 0.62 vdd the steering pair is already fully over, so the line is still at its minimum delay.

`benches/loop_arming.sp` starts the loop from preset in band 1 at tt, releases preset after 20 cycles and raises pfd_en at 0.10, 0.45 and 0.80 of a period after a reference edge in cycle 25. Each run is `python3 -m kaytap.loopbench --deck benches/loop_arming.sp --start-point FILE --cycles 260 --step-cycle 235` with the tt header and netlist, run by hand.

| pfd_en release | vctl at the end (V) | vctl_drift_mv | error at the end (ps) | locked |
|---|---|---|---|---|
| 0.10 T | 0.816 | 0.92 | 55.6 | 0 |
| 0.45 T | 0.816 | 0.73 | 54.6 | 0 |
| 0.80 T | 0.816 | 0.83 | 55.9 | 0 |

From every release point the loop pumps down from the minimum delay, crosses lock near cycle 70 and comes to rest at the same vctl within 1 mV, so no release paired the wrong edges. The error at rest is 55 ps, just outside the 50 ps lock window, so the bench's lock flag reads 0. Tap 0's high time in these runs is still 73 ps above T/2 at the end, against 19 ps in the run that starts near lock: the dcc had not recovered yet from the preset, during which the line ran at its minimum delay.

A longer run from the 0.45 T release (520 cycles, the step at cycle 495) shows the error following tap 0's duty cycle down as the dcc recovers: tap 0's high time falls to 51 ps above T/2 and the error to about 40 ps by cycle 475, with vctl steady at 0.816 to 0.818 V. The converter's AC coupling turns tap 0's duty error into a delay shift of ref_c, which is how the dcc's residual reaches the static phase error. The dcc takes several hundred nanoseconds to recover from preset, so the release sweep cannot show the final static error within a run of this length.

## CPU time

The loop bench's CPU time at each corner is in the table above (220 cycles, a 45-cycle search a band). At tt and ss the whole bench stays under 30 minutes. At ff it takes about 50 minutes, 15 of them in the search, because every time point there costs about twice the CPU time it does at tt, with about 90 points a cycle at both. That is past the 30 minutes a corner that a single transistor run may take, so the ff corner wants the specification's two-run form: a settling run with a behavioural line and divider fitted to the line bench at ff, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign. It is not built yet and stands on the pending list. The single transistor run at ff still runs in CI until then, within the bench's 90-minute limit.

## Comparison with the model

The sampled model is not built yet, so the bench prints no model_error_pct and the row model_agreement is pending. A 50 ps reference phase step alone hardly shows the loop gain: the PFD sees the step for one cycle, and afterwards only the pump's correction of a times 50 ps (2.5 ps at a = 0.05) remains, so a model with zero or reversed gain would still agree within 20%. The comparison will therefore be made on the decay of a sustained error, the 50 ps line-delay offset with which every run starts, normalised to that offset. The bench already writes the per-cycle error and vctl to `loop_cycles.csv` for it.
