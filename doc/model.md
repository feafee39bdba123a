# Sampled loop model

The model in `kaytap/model.py` follows the loop one reference cycle at a time. Its state is vctl, the band, the PFD's pairing, the dcc's duty error on tap 0, the lock sampler's sticky flag and the temperature. The logic's cocotb bench closes the RTL around it, and bench `model` fits it to the blocks at each corner and prints the two rows that the specification gives the model, loop_bandwidth and relock.

## Equations

The line delay error of cycle n is e[n] = D(vctl[n], band) - T/2, where D comes from the band's measured delay curve, interpolated between the measured points and held at the end values outside them. The PFD sees e[n] plus the dcc's duty error d[n], because the loop locks D to T minus the high time of tap 0. With the PFD armed and the pump not in hold, the up and dn pulses are

    t_up = max(phi, 0) + t_rst        t_dn = max(-phi, 0) + t_rst

where phi is the seen error with the PFD's pairing applied (below) and t_rst is the PFD's both-on reset time. vctl then moves by

    vctl[n+1] = vctl[n] + (I_up t_up - I_dn t_dn) / C - I_leak T / C

A slow line (e > 0) gets up pulses, a higher vctl and a shorter delay, because K_DL = dD/dvctl is negative. Near lock each cycle removes the share a = I_cp |K_DL| / C of the error, with I_cp the mean of the up and down currents of the pump code, so e[n] = e[0] (1 - a)^n and the bandwidth is a f_ref / 2 pi.

| Part | Model |
|---|---|
| PFD arming | A release arms on the next falling edge of ref_c. With fb_c arriving p = e mod T after a ref_c edge, the first pair is taken as phi = p when p lies before the falling edge, else phi = p - T. The second case is a line longer than T, which pumps the wrong way. A parameter (arm_on_falling_edge off) arms at the release itself, which reproduces the wrong pair of the early PFD. |
| PFD pairing | Kept from cycle to cycle. A phase past a whole period slips one cycle. |
| Dead zone | Errors below dead_zone_s give no pulse (zero for the tristate PFD with its reset pulse). |
| Preset | Sets vctl to the preset level (0.62 vdd). |
| Hold | No pump current; the leakage still acts. |
| dcc | On line_en rising, tap 0 starts with the duty error dcc_step_s, which decays with dcc_tau_s. The trim is held in standby, so the step is small. |
| Lock sampler | early when the seen error is negative; outside set when it exceeds t_w and held until outside_clear; harmonic when the line delay exceeds T. |
| Monitor | vctl_high above the high trip, vctl_low below the low trip; with search high the inner pair applies. |
| Temperature | The delay scales with the line's drift at a fixed vctl at tt (826 ps at -40 C, 804 ps at 27 C, 813 ps at 105 C, a quadratic through the three), relative to the temperature at which the curves were measured. |
| Logic timing | The interface constants of the logic (preset 4, settle 50, lock 16, loss 2 reads, exit 8 and hold release 1 clk_div cycles, 8 reference cycles each). |

## Parameters and where they come from

| Parameter | Source |
|---|---|
| bands (D against vctl) | bench `model`, line levels in every band at the corner |
| pump_up_a, pump_dn_a (per code) | bench `model`, pump deck with vctl held at the lock point |
| reset_s | bench `model`, PFD and pump with coincident clocks |
| capacitance_f | bench `model`, a 2 ns up pulse into the filter through an ammeter, charge over the vctl step |
| droop_v, leakage_a | benches/hold.sp at the run's temperature, 1 ms |
| trips | bench `model`, the monitor with vctl ramped up and back down |
| window_s | the lock sampler bench (84 ps at tt), not fitted |
| dcc_step_s, dcc_tau_s | the dcc bench at tt (trim step of 2.7 mV on entering standby, about 2 ps; loop time constant about 120 ns), not fitted |
| drift | the line bench over temperature at tt |

## Bench `model`

`python3 -m kaytap.modelbench` runs under signoff with the corner's header and every block's netlist. It makes four ngspice runs.

1. `benches/model_line.sp`: the line, its bias, the reference path and the top level's tap loads, with vctl held at 0.59 vdd and then 0.36 vdd (just outside the nominal trips) in every band. The replica bias lags vctl by about 4 ns, so a ramp fast enough to be cheap reads the delay of a stale vctl (a first try with a 30-cycle ramp down and back up gave branches 80 to 130 ps apart). Each level is therefore held 10 cycles (14 for the first, which starts from the operating point), and the delay is the mean of its last three cycles whose tap 4 edge falls within the level. A first try with levels of 7 cycles read band 1 at 0.36 vdd 100 ps short of its settled delay, with 105 ps between the two read cycles. A level whose delay is 0.9 T or more gives no point, as it can't be told from a wrong pair.
2. The same deck in the band that takes T/2 first between the trips, with vctl first at 0.59 vdd (where the line starts cleanly from its operating point) and then 40 mV either side of the lock point estimated from the first run, so that K_DL at 622 MHz is read across the lock point. A level without a sound delay is left out, and the curve then falls back on the wider segment between the remaining points.
3. `benches/model_pump.sp`: four pumps, one a code, each on its own bias core, with vctl held at the lock point (100 ns up, then 100 ns down, the last 40 ns of each averaged); a PFD and pump on 16 coincident clocks for the reset time; a pump and the real filter for C; and the monitor, instanced from the ports that the netlist gives it (with the search input at 0 and at 1 where it has one).
4. `benches/hold.sp`: the held filter for 1 ms at the run's temperature.

It prints bandwidth_mhz (nominal pump code 01) and relock_ns, and the fitted parameters: k_dl_ns_per_v, lock_band, lock_vctl_v, loop_gain, pump_up_ua and pump_dn_ua (code 01) with pump_up_ua_N and pump_dn_ua_N for every code, reset_ps, filter_pf, droop_mv, leak_na, the four trips, each band's delay at the outer trips (bandN_delay_low_trip_ps, bandN_delay_high_trip_ps, where the measured points span the trip), bandwidth_mhz_codeN, line_settling_ps (the largest spread of the three read cycles of a level) and cpu_s. Any failed run, missing figure or unphysical value (a negative current, trips out of order, no band that reaches T/2) ends the bench with exit status 1.

## Relock

relock_ns starts from lock at the lock point, moves vctl by the droop measured over 1 ms of hold, and then follows the standby exit of the logic: line_en rises with hold still high, pfd_en rises 8 clk_div cycles later (the PFD arms on the next falling edge of ref_c), hold falls one clk_div cycle after that, and the loop tracks. The time runs from line_en until the error stays within 5 ps, so the 72 reference cycles (116 ns) of the waits are always in it, with the dcc's recovery and the decay of the droop.

## Comparison with the transistor loop

`model.model_error_pct(parameters, errors, band)` gives loop.model_error_pct. The loop bench passes the per-cycle errors of its run from the start up to the phase step, and the band it started in. The transistor errors are taken about the mean of their last 16 cycles (the static phase error) and normalised to their first value, and the model starts from the same error in the same band. The figure is the rms difference of the two decays over the cycles until the model's decay falls below 5%, as a percentage of the model decay's own rms over them. On synthetic responses with a = 0.049 (tests/test_model.py), transistors with half and double the gain give 43% and 41%, and a model with zero, half, double or reversed gain against the true response gives 87%, 41%, 50% and 99%. A run that never moved, or was still moving at its end (no gain or reversed gain), has no decay and is refused, so the bench fails. `modelbench.measure_and_fit` is the measurement and fit that the loop bench calls first, the same code as bench `model`.

## Results

Figures of bench `model`, fitted to schematic benches. The 105 C column is from `signoff sim signoff/kaytap.toml model --corner tt --out build/sim-model -j 1`, which runs tt at 27 C for loop_bandwidth and again at 105 C for relock; its 27 C run lost a fine line level and gave no figures, and the 27 C column is from the rerun `signoff sim signoff/kaytap.toml model --corner tt --at temp=27 --out build/sim-model27 -j 1` after the fine run was changed to start at the fast end. The 105 C run used the earlier fine run (two levels, no fast-end start). The ss and ff corners have not been run yet.

| Figure | tt, 27 C | tt, 105 C |
|---|---|---|
| bandwidth_mhz (code 01) | 5.06 | 2.25 |
| relock_ns | 186 | 844 |
| lock_band, lock_vctl_v | 2, 1.027 | 2, 0.886 |
| k_dl_ns_per_v | -1.35 | -0.496 |
| loop_gain (a) | 0.0512 | 0.0227 |
| pump_up_ua, pump_dn_ua (code 01) | 156.2, 156.5 | 189.2, 189.2 |
| reset_ps | 115 | 114 |
| filter_pf | 4.13 | 4.12 |
| droop_mv over 1 ms | +34 | +913 |
| leak_na (out of vctl) | -0.14 | -3.77 |
| trip_low_v, trip_high_v | 0.659, 1.045 | 0.656, 1.045 |
| band 0 delay at the low and high trip (ps) | 689, 533 | 711, 541 |
| band 1 | 716, 651 | 764, 660 |
| band 2 | 856, 780 | 918, 793 |
| line_settling_ps | 238 | 140 |
| cpu_s | 825 | 649 |

At 27 C the lock point (1.027 V) lies above both fine levels (0.83 and 0.91 V, placed around a coarse estimate of 0.87 V), so K_DL there is the slope of the 150 mV segment between 0.91 V and the 1.062 V level, not a local slope. The two columns' K_DL differ by 2.7 times for the same reason, and the bandwidth figures carry that uncertainty. The relock figure at 27 C is a side result, as the row runs at 105 C.

The held filter rises by 913 mV in 1 ms at 105 C, so vctl reaches the supply, the line sits at its minimum delay in band 2 (about 40 ps short of T/2), and the loop first has to pull vctl back down at about 1.8 mV a cycle. That slew takes most of the 844 ns. The current comes in through the preset switch of the loop filter, whose pfet sees its source near vdd with the preset divider off, and it is the leaking device of design review item L5. Once the switch is mended, the droop, and with it the relock time, should fall to the 116 ns of waits plus a few tens of cycles.

The line does not settle cleanly at low vctl in the slower bands. Held at 0.36 vdd, band 1 at 105 C reads 717, 784, 830, 844, 826, 805, 782, 761, 755 and 780 ps in successive cycles after the step, a ringing of about 8 cycles that has not died out when the level ends, and band 2 swings by 140 ps. line_settling_ps shows it in every run. The delays read at the low trip therefore carry an error of a few tens of ps, and K_DL at the lock point is read from a step of 80 mV rather than from a settled curve. At tt and 27 C the line in band 2 also lost tap 4 edges for four cycles after starting from its operating point at 0.83 V.

## Planted fault

`tests/faults/pump_mirror_tenth.patch` draws the pump's bias mirror xm11 at a tenth of its width, as a decimal slip would. signoff applies it to a copy and reruns the relock row. Applied by hand to a scratch copy and run there with `signoff sim signoff/kaytap.toml model --corner tt --at temp=105 -j 1`, it gave a pump current of 17.7 uA (code 01) against 189 uA, a bandwidth of 0.21 MHz and a relock time of 7875 ns against 844 ns, so the relock row fails at tt. It was not run at ss or ff.

`model.recorded_parameters()` is a parameter set typed from the tt run at 105 C above, for benches (the logic's cocotb bench, for one) that need a model without running the blocks. Each band in it is the straight line between its delays at the two trips, so its K_DL is the band's mean slope rather than the slope at the lock point, and band 3, which gave no delay at the low trip, is left out.
