# Closed loop

The loop bench closes kaytap at 622 MHz with every analog block on transistors. The top level `spice/kaytap.sp` is instantiated as it stands, with the logic's outputs (band, pump code, preset, hold, pfd_en, line_en, the interpolator codes) held by static levels through bench inverters and its status outputs loaded by inverters. The reference comes from a PWL source with 40 ps edges through 50 ohm and two bench inverters, and each sampling clock drives the gate of an nfet of W = 10 um plus 10 fF of wire, as the sampling switch of one sub-converter would. The IP has its own supply source, so the supply power excludes the bench's drivers.

## How a run goes

`python3 -m kaytap.loopbench` is the bench's command. signoff runs it once a corner with the corner's model header and the netlist of every block.

1. Start point. Where the sampled model is present, the bench first runs the model's block measurement and fit at the corner (`modelbench.measure_and_fit`) and takes the band and start vctl from the model's fitted line curves. Otherwise the line, its bias, the reference path and the real tap loads run open loop, once in each band (`benches/loop_start.sp`, 45 cycles a band). vctl stays at 0.60 vdd for 15 cycles and then ramps down to 0.35 vdd over 30. The line settles slowly at the slow end of a band, so the delay read on the ramp lags vctl and the chosen start vctl lies too low. The tt run therefore starts about 130 ps slow rather than 50 ps (see the results). Either way the bench picks the band whose 804 ps point lies nearest the middle of the vctl window between the monitor's trips (0.37 vdd and 0.58 vdd, less 20 mV each), and the vctl at which the line is 50 ps slow. This stands in for the band search of the logic, which is not built yet.
2. Open-loop start. The closed deck starts with the filter at that vctl (`.ic` on vctl) and pfd_en low, which clears the PFD's flops, so the pump is idle and holds vctl while the line, the converters' coupling and the dcc settle for 16 cycles. pfd_en rises at 0.45 of the 17th period, and the PFD arms on the next falling edge of ref_c.
3. Closed run. The loop then runs from about 50 ps of line-delay error until the end of the run, 150 cycles in all at tt and ss and 100 at ff. There is no reference phase step. At tt vctl comes to rest about 80 cycles after pfd_en rises, but a 110-cycle run still read an error that wandered by 18 to 22 ps over its last 20 cycles, more than the lock flag's 10 ps, while the 150-cycle run reads locked. So tt and ss run about 50 cycles more than the settling and the 20 lock cycles need. At ff vctl rests within 45 cycles of pfd_en.
4. Measurement. The code reads tap 0, tap 4, vctl, the four sampling clocks and the supply current, checks the start and prints the figures below. Where the model is present the bench then compares the model's decay of the same initial error with the run's (`model.model_error_pct`).

| Figure | Meaning |
|---|---|
| locked | 1 when over the last 20 cycles every error lies within 50 ps, the errors span 10 ps or less, the mean of the last 10 is within 2 ps of the 10 before, and vctl moves 2 mV or less |
| phase_error_ps | static phase error, the absolute mean of the error over the last 20 cycles, the error being tap 4 rising minus tap 0 rising minus T/2 |
| output_spacing_ps | the worst of the four sampling clocks' spacings (clock k to clock k+1, and clock 3 to the next clock 0) less T/4, each averaged over the last 20 cycles, at interpolator code 8 on every clock, edges taken at vdd/2 |
| vctl_drift_mv | the largest move of vctl over the last 20 cycles |
| power_mw | supply power of the IP over the last 20 cycles, with four outputs loaded |
| initial_error_ps | mean error of the 4 open-loop cycles before pfd_en rises |
| initial_vctl_v | vctl at time zero |
| settle_cycles | first cycle from which the error stays within 5 ps of its final mean (not printed where it never does) |
| start_band, start_vctl_v, open_loop_lock_vctl_v | start point of the closed run |
| model_error_pct | model against transistors on the decay of the initial error (printed only where the model is present) |
| model_cpu_s or start_cpu_s, cpu_s, total_cpu_s | CPU time of the model's block runs or of the open-loop search, of the closed run, and their sum |

The absolute value in phase_error_ps matters: a line that settles 60 ps too fast must fail the 25 ps row as surely as one 60 ps too slow. The vctl condition in locked matters too, because a loop pinned at the end of its range also shows a flat error. An early run chose a band that could not reach 804 ps, pumped vctl to the bottom of its range, and still read as locked on its errors alone. The bench also logs the errors of the first 24 cycles on stderr, so a reader can see where the run really started.

The sampling clocks' spacing is measured at equal codes, so it shows the skew that the line and the interpolators add by themselves. One interpolator LSB at 622 MHz is 12.6 ps, and the row output_spacing holds the figure to that.

## Start check

A failed operating point is the hazard here. Where gmin and source stepping both fail, ngspice falls back to its transient operating point and drops the `.ic` on vctl, and the run then starts wherever that transient left the filter. That happened at ff with pfd_en high (doc/failures/loop-start-point.md). The bench refuses a run whose log shows the transient operating point, or whose vctl at time zero lies more than 5 mV from the start vctl. Both say the `.ic` was lost. Where initial_error_ps lies outside 25 to 75 ps the bench logs it on stderr but keeps the run, because the line is then not where the start search put it, yet the closed run still settles from the error it had, and the model comparison is normalised to that error.

The data file may end up to a hundredth of a period before the run's end, because ngspice's last point can miss tstop by the rounding of its steps. A run that stopped early is short by far more, and it still fails. At 795 MHz the data of a run ended 0.4 ps short, and the bench used to refuse it.

The tests in `tests/test_loop.py`, `tests/test_loopbench.py`, `tests/test_start.py` and `tests/test_waveforms.py` check these figures on edges of known delay, with early and late lines, swapped taps and clocks, both orders of a pick, a missing clock, a fallen-back operating point and data that ends early or within rounding.

## Results

Runs of the committed deck on the schematic, made by hand with the header and netlist that `signoff sim signoff/kaytap.toml loop --corner CORNER` writes, through `kaytap.loopbench`. The closed runs reused the start point of an open-loop search run earlier the same day with the same search code, so start_cpu_s is that run's. ss was not run this round (see below). The machine was fully loaded during these runs, so the CPU times are higher than in CI.

| Figure | tt | ff |
|---|---|---|
| locked | 1 | 0 |
| phase_error_ps | 22.2 | 31.9 |
| output_spacing_ps | 32.6 | 17.2 |
| vctl_drift_mv | 0.38 | 0.41 |
| power_mw | 8.94 | 10.82 |
| start_band | 1 | 2 |
| start_vctl_v | 0.7135 | 0.8848 |
| initial_vctl_v | 0.7135 | 0.8848 |
| initial_error_ps | 119.4 | 85.3 |
| cycles (paired errors) | 148 | 98 |
| start_cpu_s | 468 | 993 |
| cpu_s | 899 | 1602 |
| total_cpu_s | 1366 | 2596 |

At both corners vctl held its start value exactly while pfd_en was low, so the `.ic` survived. At ff the operating point converged by true gmin stepping, where the CI run with pfd_en high had fallen back to the transient operating point. The first cycles' errors at tt (stderr of the run) are 6540, 4856, 3237, 1632 and 29 ps, then the same again, because tap 4 gives no full edge for the first ten cycles and each tap 0 edge is paired with a later tap 4 edge. From cycle 10 they read 27, 72, 102, 114, 132, 129, 138 and 128 ps as the line settles open loop, then fall from 93 ps after pfd_en rises. So the run starts about 120 ps from lock rather than 50 ps, which the bench logs, and the search's lag causes it (doc/failures/loop-start-point.md). At ff tap 4 gives full edges from the third cycle, the open-loop cycles settle at 70 to 97 ps before pfd_en rises (initial_error_ps 85.3), and the error falls to about 30 ps within 45 cycles of it.

The ff run reads locked = 0 although it has settled: over its last 30 cycles vctl stays within 0.5 mV, and the mean of the error moves by less than 2 ps, but the error wanders by 11 to 12.6 ps from cycle to cycle, just over the lock flag's 10 ps. An earlier ff run of this round (pfd_en rising after 8 cycles, 100 cycles) read 7.6 to 10 ps over its last windows and locked = 1, and the CI run of 220 cycles read locked = 1. The wander comes from tap 4's small swing at the converter, and the regenerating line stage should shrink it. A longer ff run would cost CPU that the corner doesn't have, so it was not run.

The static phase error misses the 25 ps row at ff and barely meets it at tt, for the reasons given in the earlier runs below. The sampling clocks' spacing misses its 12.6 ps row at both corners. At tt the four spacings at code 8 are those of L1 in the design review, about 30 ps either way of T/4, because the inner taps swing less than tap 0 and the output buffers turn that into skew. The line's regenerating stage is meant to fix it.

At ss the open-loop search, run by hand with the ss header (105 C), printed `Fatal: Pclm = -0.00102272 is not positive` for bias_core's weak pull-up xs1 (pfet W = 0.42, L = 20) in every band, and the bench's log check refuses any run that prints "Fatal". The last CI run passed ss with the same check, so the cause is not understood yet.

Earlier CI runs, of 220 cycles with a 50 ps step at cycle 120, read a static phase error of 20.5 ps at tt, 49.6 ps at ss and 35.6 ps at ff (the ff run started from vctl = 0). Reading the taps of an earlier 300-cycle tt run shows where the error comes from. The line's inner stages restore the duty cycle, so tap 4 is within 1.3 ps of 50%, and the loop settles where tap 4's falling edge, through the fb_c converter, meets the next tap 0 rising edge through the ref_c converter. The line delay then differs from T/2 by the difference of the two converters' delays. In the loop tap 4 swings about half as far as tap 0 (0.17 against 0.34 V pp differential at tt), and the converter's delay still follows the swing, so ref_c comes about 19 ps late against fb_c. Equal tap swings, or a converter whose delay does not follow the swing, will remove most of the error.

A run with a 48/52 reference at tt (`python3 -m kaytap.loopbench --duty 0.48`, run by hand with the tt header and netlist, with the phase step) settled with D 20.0 ps above T/2, against 20.7 ps with 50/50. The dcc holds tap 0 at 11.7 ps above T/2 there, so the 32 ps of reference duty error hardly reaches the line. The dcc's own residual of 12 to 19 ps on tap 0 is above its 3 ps budget, and through the converter's AC coupling it does reach the static phase error, as the arming runs below show.

## Start-up from preset and the arming flop

Preset now pulls vctl to 0.62 vdd rather than to vdd. An early run from a preset to vdd slewed down at a fraction of the pump current, because at that vctl the up source has no headroom and the matching amplifier brings the down current down with it; vctl took 230 cycles to reach the window. At 0.62 vdd the steering pair is already fully over, so the line is still at its minimum delay.

`benches/loop_arming.sp` starts the loop from preset in band 1 at tt, releases preset after 20 cycles and raises pfd_en at 0.10, 0.45 and 0.80 of a period after a reference edge in cycle 25. Each run was `python3 -m kaytap.loopbench --deck benches/loop_arming.sp --start-point FILE --cycles 260 --step-cycle 235` with the tt header and netlist, run by hand while the bench still took a phase step (at cycle 235, after the figures below were read). The same runs are now made without `--step-cycle`.

| pfd_en release | vctl at the end (V) | vctl_drift_mv | error at the end (ps) | locked |
|---|---|---|---|---|
| 0.10 T | 0.816 | 0.92 | 55.6 | 0 |
| 0.45 T | 0.816 | 0.73 | 54.6 | 0 |
| 0.80 T | 0.816 | 0.83 | 55.9 | 0 |

From every release point the loop pumps down from the minimum delay, crosses lock near cycle 70 and comes to rest at the same vctl within 1 mV, so no release paired the wrong edges. The error at rest is 55 ps, just outside the 50 ps lock window, so the bench's lock flag reads 0. Tap 0's high time in these runs is still 73 ps above T/2 at the end, against 19 ps in the run that starts near lock: the dcc had not recovered yet from the preset, during which the line ran at its minimum delay.

A longer run from the 0.45 T release (520 cycles, the step at cycle 495) shows the error following tap 0's duty cycle down as the dcc recovers: tap 0's high time falls to 51 ps above T/2 and the error to about 40 ps by cycle 475, with vctl steady at 0.816 to 0.818 V. The converter's AC coupling turns tap 0's duty error into a delay shift of ref_c, which is how the dcc's residual reaches the static phase error. The dcc takes several hundred nanoseconds to recover from preset, so the release sweep cannot show the final static error within a run of this length.

## CPU time

Every part of the bench prints its own CPU time: start_cpu_s for the open-loop search (or model_cpu_s for the model's block runs, where the model is present), cpu_s for the closed run and total_cpu_s for both. The closed runs cost 6.0 s of CPU a cycle at tt and 16 s at ff on this machine while it was fully loaded, with 50 time steps a cycle or more and the default reltol.

At tt the whole bench takes 1366 s, 468 of them in the search and 899 in the 150-cycle closed run, within the 30 minutes a corner. At ff it takes 2596 s, 993 in the search and 1602 in the 100-cycle closed run. Every time point there costs two to three times what it does at tt, so ff stays past 30 minutes even with fewer cycles, and it wants the specification's two-run form: a settling run with a behavioural line and divider fitted to their benches at ff, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign, each figure naming its run. It is not built yet and stands on the pending list. Until then the single transistor run at ff runs in CI within the bench's 60-minute limit, and it is CI's long pole.

Once the model part is merged, the model's block measurement replaces the search. Its line run (30 cycles a band against 45 here) gives the start point as well, so the search's cost drops out, but the model's pump and hold runs are added. The start search was not cut further. Its 15 cycles at the fast end let the dcc and the line settle before the ramp, and a faster ramp lags the line more, as the failed two-branch search showed.

## Comparison with the model

A 50 ps reference phase step alone hardly shows the loop gain: the PFD sees the step for one cycle, and afterwards only the pump's correction of a times 50 ps (2.5 ps at a = 0.05) remains, so a model with zero or reversed gain would still agree within 20%. The comparison is therefore made on the decay of a sustained error, the line-delay offset with which every run starts, normalised to that offset, and the run takes no phase step.

The model is a part of its own (`kaytap/model.py` and `kaytap/modelbench.py`). The bench imports both where they are present and needs two functions of them:

| Function | Called with | Returns |
|---|---|---|
| `modelbench.measure_and_fit(values, folder, timeout)` | the bench's settings, a `model` subfolder and the time-out | the fitted Parameters and the model bench's figures, cpu_s among them |
| `model.model_error_pct(parameters, errors, band=band)` | the errors in seconds from the first cycle after pfd_en rises, and the start band | the rms difference of the two decays, each normalised to its initial error, in percent |

Where either is missing the bench runs its own start search, logs why on stderr and prints no model_error_pct, so the row model_agreement fails rather than reading a value that was never measured. On this branch the model part is not present, so no run here has printed model_error_pct.
