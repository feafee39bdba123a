# Closed loop

The loop bench closes kaytap at 622 MHz with every analog block on transistors. The top level `spice/kaytap.sp` is instantiated as it stands, with the logic's outputs (band, pump code, preset, hold, pfd_en, line_en, the interpolator codes) held by static levels through bench inverters and its status outputs loaded by inverters. The reference comes from a PWL source with 40 ps edges through 50 ohm and two bench inverters, and each sampling clock drives the gate of an nfet of W = 10 um plus 10 fF of wire, as the sampling switch of one sub-converter would. The IP has its own supply source, so the supply power excludes the bench's drivers.

## How a run goes

`python3 -m kaytap.loopbench` is the bench's command. signoff runs it once a corner with the corner's model header and the netlist of every block.

1. Start point. The bench first runs the model's block measurement and fit at the corner (`modelbench.measure_and_fit`, bands 0 and 1 at 622 MHz) and takes the band and start vctl from the model's fitted line curves. The model's lock band has a measured level on the slow side of the lock point, where the start lies, so the start vctl is read between readings about 50 mV apart. Where the model part is missing, the line, its bias, the reference path and the real tap loads run open loop, once in each band (`benches/loop_start.sp`, 45 cycles a band). vctl stays at 0.60 vdd for 15 cycles and then ramps down to 0.35 vdd over 30. Either way the bench picks the band whose 804 ps point lies nearest the middle of the vctl window between the monitor's trips (0.37 vdd and 0.58 vdd, less 20 mV each), and the vctl at which the curve puts the line 50 ps slow. This stands in for the band search of the logic, which is not built yet.
2. Open-loop start. The closed deck starts with the filter at that vctl (`.ic` on vctl) and pfd_en low, which clears the PFD's flops, so the pump is idle and holds vctl while the line, the stages' coupling and the dcc settle for 44 cycles. The reference starts from rest, and the line's delay rings for about 40 cycles after that (within 1 ps of its settled value from cycle 42 at tt), so the start error is read in cycles 40 to 43. pfd_en rises at 0.45 of the 45th period, and the PFD arms on the next falling edge of ref_c. hold stays low for the whole run, because the pump's down sink comes back only about 100 ns after hold falls (failure notes), which would add to every start what the bench is not there to measure.
3. Closed run. The loop then runs from its initial line-delay error until the end of the run, 170 cycles in all at every corner. There is no reference phase step. vctl comes to rest about 70 cycles after pfd_en rises at tt, and the loop is about a quarter slower at ss. ngspice steps at most 20 ps in every loop, start and model deck. At its default of T/50 (32 ps) the crossings carry a few ps of numerical error, which the stages' coupling networks integrate into a wander of the line's duty and delay of up to 40 ps (failure note on the tt loop's wander), and at 10, 16 and 20 ps the open-loop top level agrees within 0.05 ps.
4. Measurement. The code reads tap 0, tap 4, vctl, the four sampling clocks and the supply current, checks the start and prints the figures below. The bench then compares the model's decay of the same initial error with the run's (`model.model_error_pct`). Where the run gives no clean decay (an error still moving at the end, or a start past the end of the fitted curve), it logs why and prints no model_error_pct, and the run's other figures still stand.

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
| start_band, start_vctl_v, open_loop_lock_vctl_v | start point of the closed run, and the lock point of the curve it came from |
| model_error_pct | model against transistors on the decay of the initial error (printed only where the model is present) |
| model_cpu_s or start_cpu_s, cpu_s, total_cpu_s | CPU time of the model's block runs or of the open-loop search, of the closed run, and their sum |

The absolute value in phase_error_ps matters: a line that settles 60 ps too fast must fail the 25 ps row as surely as one 60 ps too slow. The vctl condition in locked matters too, because a loop pinned at the end of its range also shows a flat error. An early run chose a band that could not reach 804 ps, pumped vctl to the bottom of its range, and still read as locked on its errors alone. The bench also logs the errors of the first 24 cycles on stderr, so a reader can see where the run really started.

The sampling clocks' spacing is measured at equal codes, so it shows the skew that the line and the interpolators add by themselves. One interpolator LSB at 622 MHz is 12.6 ps, and the row output_spacing holds the figure to that.

## Start check

A failed operating point is the hazard here. Where gmin and source stepping both fail, ngspice falls back to its transient operating point and drops the `.ic` on vctl, and the run then starts wherever that transient left the filter. That happened at ff with pfd_en high (failure note on the loop bench's start point). The bench refuses a run whose log shows the transient operating point, or whose vctl at time zero lies more than 5 mV from the start vctl. Both say the `.ic` was lost. Where initial_error_ps lies outside 35 to 65 ps the bench logs it on stderr but keeps the run, because the line is then not where the start search put it, yet the closed run still settles from the error it had, and the model comparison is normalised to that error.

The data file may end up to a hundredth of a period before the run's end, because ngspice's last point can miss tstop by the rounding of its steps. A run that stopped early is short by far more, and it still fails. At 795 MHz the data of a run ended 0.4 ps short, and the bench used to refuse it.

The tests in `tests/test_loop.py`, `tests/test_loopbench.py`, `tests/test_start.py` and `tests/test_waveforms.py` check these figures on edges of known delay, with early and late lines, swapped taps and clocks, both orders of a pick, a missing clock, a fallen-back operating point and data that ends early or within rounding.

## Results

The CI run of `.ci/run` on a clean clone of commit e278764 (schematic, hold low, 20 ps steps, pfd_en at cycle 44, 170 cycles):

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| phase_error_ps | 1.55 | 11.48 | 4.19 |
| output_spacing_ps | 1.45 | 6.23 | 1.53 |
| vctl_drift_mv | 0.04 | 0.18 | 0.03 |
| power_mw | 12.05 | 10.65 | 13.16 |
| initial_error_ps | 57.0 | 47.9 | 65.3 |
| settle_cycles | 87 | 111 | 81 |
| model_error_pct | 34.4 | 26.1 | not printed |
| model_cpu_s, cpu_s | 237, 687 | 223, 643 | 405, 1360 |

At ff the run started 65.3 ps from lock, just past the 35 to 65 ps that the bench expects, and the model's fitted band 1 curve does not reach that far, so the comparison printed no figure there.

The previous round's runs read locked 0 at tt and ff, with an error that swung by up to 70 ps. Those runs let ngspice step up to 32 ps, and the wander was numerical (failure note on the tt loop's wander). A run with the dcc's trim on the line and hold high until pfd_en rose, as the sequencer does after a preset (run me-loop2-tt, 20 ps steps, pfd_en at cycle 32), pumped vctl the wrong way for 40 cycles after pfd_en rose and settled only at cycle 139, because the pump's down sink comes back slowly from hold (failure note on the pump's hold release). The same run with hold low (run me-loop3-tt) read locked 1 with a phase error of 1.45 ps. A start check that ran the closed deck's open-loop cycles alone and moved vctl to put their reading at 50 ps was tried and removed (run cpu-loop-tt3), because the line's delay still rang when pfd_en rose at cycle 32. Arming at cycle 44 reads the start on a settled line.

## Start-up from preset and the arming flop

The runs below were made on the first line and have not been repeated on the present one, nor at 450 and 800 MHz or at standby exit.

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

Every part of the bench prints its own CPU time: model_cpu_s for the model's block runs, cpu_s for the closed run and total_cpu_s for both. In the CI run above the loop took 923 s at tt, 866 s at ss and 1765 s at ff, the last 35 s inside the 30 CPU minutes that a corner may take, so the two-run form is not needed on that machine. The 20 ps step costs about a fifth more per cycle at tt than the default step, and at ff the 20 ps and 10 ps steps cost about the same (runs me-top-tt-s20 and me-top-ff-s10, -s20).

The closed run cannot be much shorter. pfd_en rises at cycle 44, vctl comes to rest about 70 cycles later at tt and about 90 at ss, and the lock flag reads the last 20 cycles after that, so the 170 cycles leave about ten to spare at ss. The model comparison needs the decay until the model falls below 5%, about 60 cycles at a = 0.05, which the same run covers.

## Comparison with the model

A 50 ps reference phase step alone hardly shows the loop gain: the PFD sees the step for one cycle, and afterwards only the pump's correction of a times 50 ps (2.5 ps at a = 0.05) remains, so a model with zero or reversed gain would still agree within 20%. The comparison is therefore made on the decay of a sustained error, the line-delay offset with which every run starts, normalised to that offset, and the run takes no phase step.

The model is a part of its own (`kaytap/model.py` and `kaytap/modelbench.py`). The bench imports both where they are present and needs two functions of them:

| Function | Called with | Returns |
|---|---|---|
| `modelbench.measure_and_fit(values, folder, timeout)` | the bench's settings, a `model` subfolder and the time-out | the fitted Parameters and the model bench's figures, cpu_s among them |
| `model.model_error_pct(parameters, errors, band=band)` | the errors in seconds from the first cycle after pfd_en rises, and the start band | the rms difference of the two decays, each normalised to its initial error, in percent |

Where either is missing the bench runs its own start search, logs why on stderr and prints no model_error_pct, so the row model_agreement fails rather than reading a value that was never measured.

## Standby exit

`benches/loop_standby.sp` runs the closed loop through the logic's standby exit at tt. The operating point is taken as in the loop bench, with the line running, hold low and pfd_en low, so the dcc's trim balances on the static line and the pump biases at its working levels. hold then rises at 0.1 ns and line_en falls at 0.3 ns, in the sequencer's order, and the line stays off for 30 reference cycles. line_en rises at 30 cycles plus exit_phase, pfd_en 64 cycles later (the 8 clk_div cycles of the exit wait) and hold 8 cycles after that, all at the same point of the period, as the sequencer moves them on clk_div edges. The filter starts at the locked vctl less the held droop over 1 ms at 105 C, so a standby of 1 ms enters the run only through vctl. The leakage drift of the pump's held biases over that time is not in the run (see the pump's return from hold). The start point files in `tests/cases/standby_exit_*.sp` set the band, start_vctl and exit_phase. Each run was

    python3 -m kaytap.loopbench --deck benches/loop_standby.sp --start-point tests/cases/standby_exit_0p45.sp --cycles 190

with the tt header and netlist of the loop run below and SIGNOFF_DIR set to /work/runs/pump3-exit-0p45 (also 0p10 and 0p80). The bench's own figures apply, except that its cycles count from the line's first edges, about 30 cycles into the run, and initial_error_ps is read during the exit wait. The static error, the spread and the settling time below come from the bench's loop_cycles.csv. start_vctl is 0.86061 V, the lock point of run me-loop3-tt (0.8639 V) less the 3.27 mV droop of the hold bench at tt and 105 C (run pump3-hold-tt).

| pfd_en after a reference edge | 0.10 T | 0.45 T | 0.80 T |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static phase error (mean of the last 20 cycles) | 1.59 ps | 1.58 ps | 1.57 ps |
| spread of the error over the last 20 cycles | 0.76 ps | 0.76 ps | 0.77 ps |
| cycle-to-cycle change of the error, rms and largest | 0.27, 0.44 ps | 0.27, 0.44 ps | 0.27, 0.44 ps |
| error within 5 ps of its final mean, after line_en rises | 139.2 ns | 117.7 ns | 117.1 ns |
| vctl step at the release of hold | -14.0 mV | -9.4 mV | -3.8 mV |
| error just after the release, largest | +9.0 ps | +5.4 ps | +0.9 ps |
| CPU | 558 s | 588 s | 569 s |

The model's relock figure at tt is 117.4 ns (bench `model`, see the model's document): the 72 cycles of the exit waits, since the droop moves the line by only a few ps. The transistor runs agree at 0.45 and 0.80 T. In all three the line's error is -5 to -7 ps at the end of the exit wait, so it is on the edge of the 5 ps band before hold falls. hold's entry raised vctl from 0.8606 to 0.8697 V within the first cycles, through the amplifiers' input gates as their tail nodes drift and through the line's start, and the release takes most of it back in one step. How large that step is depends on where the release falls against the PFD's pulses, and at 0.10 T it overshoots to +9 ps, which costs the extra 21 ns. The pump's design deck shows the same entry and release steps (about +5 mV each way, see the pump's return from hold), and they have not been removed.

The closed loop with hold high until pfd_en rises, as the sequencer does after a preset, was run with a copy of benches/loop.sp in which hold rises at 0.1 ns and falls with pfd_en (deck /work/runs/pump3-loopdeck/loop_hold.sp, `KAYTAP_LOOP_DECK` set to it, `signoff sim signoff/kaytap.toml loop --corner tt -j 1 --out /work/runs/pump3-loop-tt`). It read locked 1, phase_error_ps 1.79, output_spacing_ps 1.62, settle_cycles 87, initial_error_ps 54.2, model_error_pct 31.4, with model_cpu_s 222 and cpu_s 770. vctl rose from the first cycle after the release (0.8056 V at cycle 44 to 0.8149 V at cycle 48, with the line 45 to 61 ps slow), where the previous pump had pumped the wrong way for 40 cycles (run me-loop2-tt). The run's vctl also shows hold's entry step (+5 mV in the first cycles) and its return at the release (-5.6 mV at cycles 43 and 44).

These runs are from the schematic, and they were made with holdb's pull-up in the pump at W = 4 um, before it was narrowed to 2 um for the standby current. That pfet only sets how fast holdb rises at the release. In the pump's design deck at tt the narrower one leaves the source and the sink 35 % and 26 % short in the first cycle after the release, against 4 % short and 5 % over with the wider one (runs pump3-long/Ftt27 and Dtt27), and from the second cycle on the two runs agree within 2 %. The loop runs have not been repeated with it.
