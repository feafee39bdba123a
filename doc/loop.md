# Closed loop

The loop bench closes kaytap at 622 MHz with every analog block on transistors. The top level `spice/kaytap.sp` is instantiated as it stands, with the logic's outputs (band, pump code, preset, hold, pfd_en, line_en, the interpolator codes) held by static levels through bench inverters and its status outputs loaded by inverters. The reference comes from a PWL source with 40 ps edges through 50 ohm and two bench inverters, and each sampling clock drives the gate of an nfet of W = 10 um plus 10 fF of wire, as the sampling switch of one sub-converter would. The IP has its own supply source, so the supply power excludes the bench's drivers.

## How a run goes

`python3 -m kaytap.loopbench` is the bench's command. signoff runs it once a corner with the corner's model header and the netlist of every block.

1. Start point. The bench first runs the model's block measurement and fit at the corner (`modelbench.measure_and_fit`, bands 0 and 1 at 622 MHz) and takes the band and start vctl from the model's fitted line curves. The model's lock band has a measured level on the slow side of the lock point, where the start lies, so the start vctl is read between readings about 50 mV apart. Where the model part is missing, the line, its bias, the reference path and the real tap loads run open loop, once in each band (`benches/loop_start.sp`, 45 cycles a band). vctl stays at 0.60 vdd for 15 cycles and then ramps down to 0.35 vdd over 30. Either way the bench picks the band whose 804 ps point lies nearest the middle of the vctl window between the monitor's trips (0.37 vdd and 0.58 vdd, less 20 mV each), and the vctl at which the curve puts the line 50 ps slow. This stands in for the band search of the logic, which is not built yet.
2. Open-loop start. The closed deck starts with the filter at that vctl (`.ic` on vctl) and pfd_en low, which clears the PFD's flops, so the pump is idle and holds vctl while the line, the stages' coupling and the dcc settle for 44 cycles. The reference starts from rest, and the line's mean delay rings for about 40 cycles after that (within 2 ps of its settled value from cycle 40 at tt), while its rising and falling delays still swing against each other by up to 40 ps. The start error is therefore the mean delay's, read in cycles 40 to 43. pfd_en rises at 0.45 of the 45th period, and the PFD arms on the next falling edge of ref_c. hold stays low for the whole run, because the pump's down sink comes back only about 100 ns after hold falls (failure notes), which would add to every start what the bench is not there to measure.
3. Closed run. The loop then runs from its initial line-delay error until the end of the run, 130 cycles in all at tt and ff and 150 at ss (CPU time, below). There is no reference phase step. vctl comes to rest about 70 cycles after pfd_en rises at tt, and the loop is about a quarter slower at ss. ngspice steps at most T/160 (10 ps at 622 MHz) in the closed loop's decks and at most T/80 (20 ps) in the start and model decks (`loop_max_step`, which the bench writes into ref.pwl.sp). The crossings carry a few ps of numerical error at a coarse step, which the stages' coupling networks integrate into a wander of the line's duty and delay. At T/50 (32 ps) it reached 40 ps at tt (failure note on the tt loop's wander), and at 20 ps the closed run at ff still rang by -66 to +40 ps between the rising and falling delays after pfd_en rose and came to rest 5 ps off (failure note on the duty ring at 20 ps steps). At 10 ps the closed runs of all three corners ring smoothly after pfd_en rises: the rising minus the falling delay spans -4.4 to +33.5 ps at tt, -26.8 to +4.6 ps at ss and -14.1 to +3.9 ps at ff, and the rising-edge error moves by at most 4.3, 1.8 and 2.8 ps from one cycle to the next (runs tt-loop-fix, ss-loop-fix2 and ff-loop-fix, schematic). That remaining ring is the line's own start tail.
4. Measurement. The code reads tap 0, tap 4, vctl, the four sampling clocks and the supply current, checks the start and prints the figures below. The bench then compares the model's decay of the same initial error with the run's (`model.model_error_pct`), both on the line's mean delay (the mean of the rising and the falling delay from tap 0 to tap 4), which is what the model's curves are read on. Where the run gives no clean decay (an error still moving at the end, or a start past the end of the fitted curve), it logs why and prints no model_error_pct, and the run's other figures still stand.

| Figure | Meaning |
|---|---|
| locked | 1 when over the last 20 cycles every error lies within 50 ps, the errors span 10 ps or less, the mean of the last 10 is within 2 ps of the 10 before, and vctl moves 2 mV or less |
| phase_error_ps | static phase error, the absolute mean of the error over the last 20 cycles, the error being tap 4 rising minus tap 0 rising minus T/2 |
| output_spacing_ps | the worst of the four sampling clocks' spacings (clock k to clock k+1, and clock 3 to the next clock 0) less T/4, each averaged over the last 20 cycles, at interpolator code 8 on every clock, edges taken at vdd/2 |
| vctl_drift_mv | the largest move of vctl over the last 20 cycles |
| power_mw | supply power of the IP over the last 20 cycles, with four outputs loaded |
| initial_error_ps | mean error of the line's mean delay over the 4 open-loop cycles before pfd_en rises |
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

The CI run of `.ci/run` on a clean clone of commit cea94ea (schematic, hold low, 20 ps steps, pfd_en at cycle 44, 170 cycles):

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| phase_error_ps | 1.82 | 11.47 | 4.14 |
| output_spacing_ps | 1.64 | 6.22 | 1.50 |
| power_mw | 12.05 | 10.65 | 13.16 |
| initial_error_ps (mean delay) | 53.2 | 61.4 | 54.6 |
| model_error_pct | 13.5 | 6.1 | 11.8 |
| model_cpu_s, cpu_s | 294, 689 | 282, 649 | 470, 1326 |

That run stepped at 20 ps and ran 170 cycles at ff. At ff the bench now runs 130 cycles at 10 ps. Four runs at ff on this machine (schematic, `signoff sim signoff/kaytap.toml loop --corner ff -j 1`, beside other runs) compare the two:

| ff | loopcpu-A-ff | loopcpu-B-ff | loopcpu-C-ff | loopcpu-D-ff |
|---|---|---|---|---|
| closed run's step, cycles | 20 ps, 170 | 10 ps, 170 | 10 ps, 130 | 10 ps, 130 |
| model fit's step | 20 ps | none, A's start point | 10 ps | 20 ps |
| locked | 1 | 1 | 1 | 1 |
| phase_error_ps | 4.14 | 0.77 | 0.19 | 0.21 |
| output_spacing_ps | 1.50 | 2.00 | 1.51 | 1.50 |
| power_mw | 13.16 | 13.19 | 13.18 | 13.18 |
| vctl_drift_mv | 0.02 | 0.09 | 0.69 | 0.69 |
| initial_error_ps (mean delay) | 54.6 | 54.5 | 53.8 | 54.5 |
| settle_cycles | 80 | 81 | 80 | 81 |
| model_error_pct | 11.8 | 8.5 (A's fit) | 8.0 | 7.0 |
| model_cpu_s, cpu_s | 284, 951 | none, 894 | 472, 755 | 339, 741 |

Run B ran the closed deck alone with the step halved in a copy of the deck and the start point of run A, and its model_error_pct was read afterwards against the fit of run A, rebuilt from that run's model folder (which gives 11.80% for run A itself). Run D is the bench as it now stands, with the model's fit at 20 ps and the closed run at 10 ps for 130 cycles. Its fit and start point are those of run A, and its figures and those of run B's first 130 cycles, read as if that run had stopped there, agree within 0.01 ps (and 7.04% against 7.01% for model_error_pct, read against the rebuilt fit). tt and ss have not been run at 10 ps.

At 10 ps the loop approaches its rest more slowly than at 20 ps. vctl comes within 1 mV of its rest at cycle 112 rather than 77, and the error drifts from +0.8 ps at cycle 100 to -1.2 ps at cycle 164 (run B), while at 20 ps it stays within 1 ps of 4.1 ps from cycle 100. The two rests lie 4.3 mV apart in vctl, about 4.4 ps of line delay at the fitted K_DL, so the 20 ps run came to rest about 5 ps off through numerical error as well.

The run of commit e278764, before the model took the pump's gain and the bias lag and before the pump's hold cuts, read 34.4% and 26.1% at tt and ss and printed nothing at ff (the model's document splits the difference).

The previous round's runs read locked 0 at tt and ff, with an error that swung by up to 70 ps. Those runs let ngspice step up to 32 ps, and the wander was numerical (failure note on the tt loop's wander). A run with the dcc's trim on the line and hold high until pfd_en rose, as the sequencer does after a preset (run me-loop2-tt, 20 ps steps, pfd_en at cycle 32), pumped vctl the wrong way for 40 cycles after pfd_en rose and settled only at cycle 139, because the pump's down sink comes back slowly from hold (failure note on the pump's hold release). The same run with hold low (run me-loop3-tt) read locked 1 with a phase error of 1.45 ps. A start check that ran the closed deck's open-loop cycles alone and moved vctl to put their reading at 50 ps was tried and removed (run cpu-loop-tt3), because the line's delay still rang when pfd_en rose at cycle 32. Arming at cycle 44 reads the start on a settled line.

## Start-up from preset and the arming flop

Every band try of the search starts from preset, which pulls vctl to the minimum-delay end of the window. The sequencer then drops preset and hold and raises pfd_en on one clk_div edge, which can fall anywhere in the reference period. The PFD's arming flop takes pfd_en on the next falling edge of ref_c (PFD, charge pump and loop filter, Arming), so the first edges the PFD compares are the next rising edge of ref_c and the fb_c edge just before it. With the line at its minimum delay fb_c is early, so the first pulse must be a dn pulse about T/2 minus the line delay wide, and vctl must fall from the preset level. A PFD that paired ref_c with the following fb_c edge would pump up instead and stay at the minimum delay.

Preset pulls vctl to 0.62 vdd by design rather than to vdd (1.147 V, 0.64 vdd, at tt in the runs below). An early run from a preset to vdd slewed down at a fraction of the pump current, because the up source has no headroom there and the matching amplifier brings the down current down with it, and vctl took 230 cycles to reach the window. At 0.62 vdd the steering pair is already fully over, so the line is still at its minimum delay.

### Arming testbench

`benches/loop_arming.sp` runs the top level as the loop testbench does, with preset high from time zero and the band set from the start. The line settles from rest under preset for 40 cycles (its delay is within 1 ps of its value at the release from about cycle 27 at 450 MHz and cycle 32 at 800 MHz). Preset then falls and pfd_en rises together, at a chosen fraction of a period after the rising edge of the reference source in cycle 40. hold stays low for the whole run, as in the loop testbench, because the pump's down sink comes back only about 100 ns after hold falls (failure note on the pump's hold release). The file given to `--start-point` sets the band (start_band1, start_band0) and the release (arm_cycle, arm_phase). Besides loop.dat the deck writes arming.dat with ref_c, fb_c, up, dn, the arming flop's output and pfd_en.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=RUN SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
        python3 -m kaytap.loopbench --deck benches/loop_arming.sp --start-point FILE --frequency 450e6 --cycles 240
    python3 -m kaytap.arming figures RUN

The header and netlist are the ones that `signoff sim signoff/kaytap.toml loop --corner tt -j 1` writes for the loop bench (run arm-env, stopped once they were written). `kaytap.arming figures` reads loop_cycles.csv and arming.dat and prints:

| Figure | Meaning |
|---|---|
| locked | as in the loop testbench, over the last 20 cycles |
| static_error_ps | signed mean of the error (tap 4 rising minus tap 0 rising minus T/2) over the last 20 cycles |
| step_pp_ps, step_rms_ps | peak-to-peak and rms of the cycle-to-cycle difference of the error over those cycles |
| vctl_end_v | vctl at the last cycle |
| settle_after_release | cycles from pfd_en's rise until the error stays within 5 ps of its final mean |
| first_move_mv | vctl's move over the first 10 cycles after pfd_en rises |
| release_after_ref_c, release_after_fb_c | pfd_en's rise after the last rising edge of ref_c and of fb_c, in periods |
| armed_after_release_ps | the arming flop's output rising after pfd_en |
| first_pulse, first_net_dn_ps | the pump pulse that comes first after arming, and the dn width less the up width of each of the first three pulse pairs |
| wrong_pairing | 1 when vctl first rises by more than 5 mV, the error settles more than T/4 from zero or the first pulse is up |
| split_* | parts of the static error (Results) |

The settle figure is taken against the final mean rather than zero, because at 800 MHz the loop comes to rest 5.3 ps short of lock. `tests/test_arming.py` checks the figures on runs of known error, ripple and settling, a loop that pumps the wrong way, an error half a period off, PFD edges of known phase with either pulse first, and damaged or missing files.

### Band at 450 and 800 MHz

The search starts in band 0 and moves to a slower band when the loop settles below the inner low trip, and to a faster one above the inner high trip (Logic, Band search). At tt these trips were 0.694 V and 1.008 V when these runs were made (PFD, charge pump and loop filter, vctl monitor, read at 105 C); the low one is now 0.743 V, which changes none of the bands taken below. We chose the band as the search would, from the line's delay in each band at the reference period itself, since the stages' input coupling makes the delay follow the period. `python3 -m kaytap.arming search --frequency F` runs the loop testbench's open-loop start deck (vctl ramped from 0.60 vdd to 0.35 vdd over 30 cycles in every band) and applies the search's rule to the curves. The ramp reads the slow end of a band low, because the line lags the ramp there (failure note on the loop testbench's start point), so the delays at the inner trips were also read at a held vctl. Those design runs (arm-fixed-450-tt and arm-fixed-800-tt, plain ngspice on the start deck's netlist, 60 cycles, mean of the last five) gave:

| tt | 450 MHz, T/2 = 1111 ps | 800 MHz, T/2 = 625 ps |
|---|---|---|
| band 0 | 572 to 906 ps on the ramp, so it never reaches T/2 | 522 ps at 1.008 V held, and 690 ps at 0.694 V still rising at the end of the run, T/2 at 0.780 V on the ramp |
| band 1 | 1094 ps at 0.694 V held, 17 ps short of T/2 | not tried |
| band 2 | 1300 ps at 0.694 V held, T/2 at 0.877 V on the ramp | not tried |
| band taken | 2 | 0 |

At 450 MHz the search therefore passes through bands 0 and 1 to band 2, and at 800 MHz it stays in band 0. The closed runs came to rest at 0.893 V and 0.831 V, inside the inner trips. The search runs are arm-search-450-tt (380 CPU seconds) and arm-search2-800-tt (272 CPU seconds). The search reads only the bands it visits, because band 3's tap 4 does not switch at 800 MHz, and an earlier form of the script that read every band stopped there (run arm-search-800-tt).

### Results

Six runs at tt, from the schematic (no layout exists), with 20 ps steps: 240 cycles at 450 MHz in band 2 and 360 cycles at 800 MHz in band 0, with pfd_en rising in cycle 40 (runs arm-450-10-tt to arm-800-80-tt, named after the frequency and the release). At 800 MHz none of the three points falls between fb_c's edge and the next ref_c edge, the case the design review names, so a seventh run (arm-800-68-tt) released pfd_en at 0.68 of the period, which does. Two timing runs of 20 cycles with the release in cycle 10 (arm-time-450-tt and arm-time-800-tt) took 172 and 130 CPU seconds, which is about 2 s a simulated nanosecond and about 75 s of loading and operating point, and the cycles were sized from them. cpu_s is the closed run's CPU time as the loop testbench prints it.

| tt, release | 450 MHz, 0.10 | 450 MHz, 0.45 | 450 MHz, 0.80 | 800 MHz, 0.10 | 800 MHz, 0.45 | 800 MHz, 0.80 | 800 MHz, 0.68 |
|---|---|---|---|---|---|---|---|
| release after ref_c rising (periods) | 0.57 | 0.92 | 0.27 | 0.36 | 0.70 | 0.05 | 0.94 |
| release after fb_c rising (periods) | 0.67 | 0.02 | 0.37 | 0.48 | 0.82 | 0.17 | 0.05 |
| PFD armed after the release (ps) | 2161 | 1383 | 597 | 290 | 1112 | 675 | 824 |
| first pulse, its dn minus up width (ps) | dn, 237 | dn, 237 | dn, 237 | dn, 149 | dn, 150 | dn, 148 | dn, 150 |
| vctl's move over the first 10 cycles (mV) | -76.9 | -77.6 | -85.3 | -57.6 | -50.6 | -58.0 | -58.0 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| static_error_ps | 3.09 | 3.09 | 3.09 | -5.28 | -5.28 | -5.28 | -5.28 |
| step_pp_ps, step_rms_ps | 0.81, 0.26 | 0.81, 0.26 | 0.81, 0.26 | 0.02, 0.01 | 0.02, 0.01 | 0.02, 0.01 | 0.02, 0.01 |
| vctl_end_v | 0.893 | 0.893 | 0.893 | 0.831 | 0.831 | 0.831 | 0.831 |
| settle_after_release (cycles) | 69 | 69 | 68 | 105 | 100 | 105 | 105 |
| wrong_pairing | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 1098 | 869 | 1094 | 1055 | 801 | 1033 | 1040 |

All seven runs locked, and no release paired the wrong edges. In every run the first pulse was a dn pulse about as wide as the line was short (237 ps against 229 ps at 450 MHz, 149 ps against 146 ps at 800 MHz), vctl fell at once and the error settled a few ps from zero. The arming flop maps a release onto the next falling edge of ref_c. At 450 MHz that edge comes 0.07 of a period after the source edge, so all three releases arm the PFD on the same edge in cycle 41, and from there on the three runs are the same. At 800 MHz the release at 0.10 arms in cycle 40 and the other three in cycle 41. At 450 MHz the release at 0.45 falls 0.02 of a period after fb_c's edge and at 800 MHz the release at 0.68 falls 0.05 after it, both before the next ref_c edge, and both arm on the following falling edge of ref_c like the rest. The loop at 800 MHz takes about 100 cycles to bring the error from -145 ps to within 5 ps of its rest, because band 0 moves only 0.46 ns/V on average between the preset level and the rest point (145 ps over 316 mV), where band 1 has a K_DL of -0.93 ns/V at the 622 MHz point (Delay line, Results). The error does not approach its rest smoothly. It pauses or moves back by up to 1.5 ps a few times, and near -10 ps it jumps by 3 to 8 ps within two cycles at both frequencies, far more than vctl moves in that time. In those cycles tap 4's high time swings from +7.6 ps to -6.4 ps and tap 0's by about 4 ps (run arm-450-45-tt, cycles 90 to 96 of loop_cycles.csv), and at 800 MHz tap 4's high time falls by 8 ps over the six cycles of the jump (run arm-800-45-tt). The jump is therefore a disturbance of the line's duty, whose source we have not found yet. It is why the settle figures at 800 MHz, where the last approach is slow, differ by up to 5 cycles between releases.

The static error is the same for every release at one frequency, so it is a property of the lock point and not of the start. `kaytap.arming figures` splits it over the last 20 cycles whose edges all lie inside the data (figures split_*, runs arm-450-10-tt and arm-800-10-tt, the other five agree within 0.01 ps). The loop holds fb_c's rising edge, which tap 4's falling edge makes, on the next rising edge of ref_c. The error is then T/2 minus tap 4's high time, plus the delay of tap 0's converter less that of tap 4's, plus the time by which fb_c rises after ref_c at rest:

| tt, last 20 whole cycles | 450 MHz, band 2 | 800 MHz, band 0 |
|---|---|---|
| T/2 minus tap 4's high time | 0.43 ps | -0.01 ps |
| tap 0's converter (tap 0 rising to ref_c rising) | 108.1 ps | 220.9 ps |
| tap 4's converter (tap 4 falling to fb_c rising) | 106.3 ps | 224.2 ps |
| converter difference | 1.73 ps | -3.34 ps |
| fb_c rising minus ref_c rising | 0.94 ps | -1.94 ps |
| sum (split_sum_ps) | 3.10 ps | -5.28 ps |
| static_error_ps | 3.09 ps | -5.28 ps |

Tap 0's high time is within 0.6 ps of T/2 at the end of every run, so the dcc has recovered from preset. At 800 MHz tap 4 swings 7% less than tap 0 (0.504 against 0.540 V peak-to-peak differential over the last 20 cycles of loop.dat, where 450 MHz gives 0.656 and 0.663 V), and its converter is 3.3 ps slower, as the converter's delay follows the swing (failure note on the converter's swing-dependent delay). With the pump at rest, fb_c's rise 1.94 ps ahead of ref_c's at 800 MHz is the PFD's null skew there, inside the 3 ps of row pfd_null_skew.

The earlier runs of this testbench were made on the first line at 622 MHz, with preset released five cycles before pfd_en. From every release point they pumped down from the minimum delay and came to rest at the same vctl, as the present runs do. Their rest lay 55 ps from lock because the dcc of that line took several hundred nanoseconds to recover from preset, which no longer holds.

Not run yet are the releases from preset at ss and ff, and a run from preset with hold released together with pfd_en as the sequencer does it. The runs above stepped at 20 ps, and they have not been repeated at the closed loop's present 10 ps. The release at standby exit has been run at tt, ss and ff at 105 C and 10 ps (Standby exit).

## CPU time

Every part of the bench prints its own CPU time: model_cpu_s for the model's block runs, cpu_s for the closed run and total_cpu_s for both. In the CI run above the loop took 923 s at tt, 866 s at ss and 1765 s at ff. A later clean-clone CI run of the same design took 2110 s at ff (about 500 s in the model's fit and 1610 s in the closed run), past the 30 CPU minutes that a corner may take, so the ff closed run was cut to 130 cycles. The closed run costs about the same per cycle at 10 ps as at 20 ps (5.3 to 5.8 s a cycle in runs A to D), because each of its 1.7 times as many time points takes a little over half the CPU. The model's line run is another matter, and at 10 ps the fit took 472 s against 284 s, so the model keeps 20 ps. Figures from one machine vary with what else runs: the closed run of run A took 951 s here and 1326 s and 1610 s in two CI runs. The same fit took 284 s in run A and 339 s in run D. Scaled by the worse CI run, the ff bench of run D would take about 500 s for the fit and 1250 s for the closed run, 21 CPU minutes for the closed run and 29 for the bench, so the two-run form is not needed, but the bench as a whole keeps only about a minute of margin under such load. In the clean-clone CI run of commit aeec0fc, with the closed run at 130 cycles at tt and ff and 150 at ss, the bench took 1304, 1434 and 1648 s of CPU at tt, ss and ff: 281, 354 and 639 s in the model's fit and 1023, 1080 and 1010 s in the closed run. Every closed run is within 25 CPU minutes and every bench within 30, with about 2.5 minutes to spare at ff, whose fit reads the most levels at the most CPU a cycle.

At tt and ss the closed run cannot be much shorter. pfd_en rises at cycle 44, vctl comes to rest about 70 cycles later at tt and about 90 at ss, and the lock flag reads the last 20 cycles after that, so the 170 cycles leave about ten to spare at ss. ff settles sooner. Cut short at fewer cycles, run B (10 ps) reads locked from 105 cycles on and run A (20 ps) from 115 (at 110 cycles the mean of the last 10 errors still lies 2.06 ps below that of the 10 before, against 2 ps). At 130 cycles the lock window starts at cycle 110, past the error's approach to within 2 ps of its rest at cycle 109. The model comparison needs the decay until the model falls below 5%, about 60 cycles at a = 0.06, which the same run covers, and run B's model_error_pct reads 8.5% at 170 cycles and 7.0% at 130, since the shorter run takes its final mean a little earlier on the slow approach. The runs of 168 cycles at tt and ss and 128 at ff on the present line (runs tt-loop-fix, ss-loop-fix2 and ff-loop-fix), read the same way, lock from 110, 135 and 105 cycles on, so the bench now runs 130 cycles at tt and ff and 150 at ss, 20 to 25 past the first lock. Run at 150 cycles (run loop150-ss, schematic, beside one other run), ss reads locked 1, 10.66 ps of static phase error against 11.15 ps at 168 cycles, 5.45 ps of output spacing, 10.61 mW and a model_error_pct of 6.73% against 6.58%, with 911 s of CPU in the closed run and 1219 s for the bench. tt at 130 cycles was not run outside CI.

The closed run's deck now runs on KLU in place of Sparse and keeps only the vectors that the bench writes (a .save of taps 0 and 4, vctl, the supply's current and voltage and the four sampling clocks), which leaves out about 400 MB of each run. Through the whole bench at tt (run klu-loop-tt, beside a few other runs) it read locked, 1.1102 ps of static phase error, 0.8333 ps of output spacing, 12.023 mW and a model_error_pct of 4.1389 % (4.02 % in the CI run of commit f300cda), in 245 s of CPU for the fit and 693 s for the closed run, with a memory peak of 1.47 GB (the former deck held 2.24 GB in an earlier test of the same length, and the .save alone brought it to 1.84 GB with identical figures); at ss (run klu-loop-ss) it read 9.9164 ps of static error, 5.4588 ps of spacing and 7.1397 % in 992 s for the bench. The folders of these two runs were lost when the machine restarted, so the figures are the ones read off them at the time, and ff was run in this form only in CI. In that earlier test KLU took 13 % less CPU than Sparse.

## Comparison with the model

A 50 ps reference phase step alone hardly shows the loop gain: the PFD sees the step for one cycle, and afterwards only the pump's correction of a times 50 ps (2.5 ps at a = 0.05) remains, so a model with zero or reversed gain would still agree within 20%. The comparison is therefore made on the decay of a sustained error, the line-delay offset with which every run starts, normalised to that offset, and the run takes no phase step.

The model is a part of its own (`kaytap/model.py` and `kaytap/modelbench.py`). The bench imports both where they are present and needs two functions of them:

| Function | Called with | Returns |
|---|---|---|
| `modelbench.measure_and_fit(values, folder, timeout)` | the bench's settings, a `model` subfolder and the time-out | the fitted Parameters and the model bench's figures, cpu_s among them |
| `model.model_error_pct(parameters, errors, band=band)` | the errors of the line's mean delay in seconds from the first cycle after pfd_en rises, and the start band | the rms difference of the two decays, each normalised to its initial error, in percent |

Where either is missing the bench runs its own start search, logs why on stderr and prints no model_error_pct, so the row model_agreement fails rather than reading a value that was never measured.

## Standby exit

`benches/loop_standby.sp` runs the closed loop through a standby of the pin and the logic's exit from it. The operating point is taken as in the loop bench, with the line running, hold low and pfd_en low, so the dcc's trim balances on the static line and the pump biases at its working levels. The deck then plays the logic's outputs in the sequencer's order: the standby pin rises at 0.05 ns, hold at 0.1 ns and line_en falls at 0.3 ns, and clock_stop rises at 10.25 periods, within a period of a rising edge of clk_div, so the divider parks in its high phase as it does under the logic. The pin falls at 30.25 periods, while ref is high. The reference buffer's retiming flop lets the divider run from ref's next falling edge, the fifth rising edge of ref after that takes clk_div high, and the pin's two-flop synchroniser passes the release to the sequencer two clk_div edges later. line_en therefore rises and clock_stop falls 21 periods after the pin's period, pfd_en 64 periods later (the 8 clk_div cycles of the exit wait) and hold falls 8 periods after that. line_en, pfd_en and hold change at the same point of the period, exit_phase, since the sequencer moves them on clk_div edges. The filter starts at the lock vctl less the held droop over 1 ms at 105 C, so a standby of 1 ms enters the run only through vctl. The leakage drift of the pump's held biases and of the dcc's held trim over that time is not in the run.

The runs check the timeline from the pin levels and clk_div that the deck writes to standby.dat. At all three corners clock_stop rose 0.8 to 1.0 periods after a rising edge of clk_div, clk_div rose again 5.0 to 5.2 periods after the pin fell (8.0 to 8.3 ns) and then 8 and 16 periods later, and line_en rose 33.8, 34.4 and 34.9 ns after the pin at exit_phase 0.10, 0.45 and 0.80, the last two 0.2 to 0.7 periods after that clk_div edge. At exit_phase 0.10 line_en moves at or just before the clk_div edge, which the logic cannot do, but the sweep is there to place pfd_en's release at three points of the period. In the logic that point is set by the divider's and the flops' delays.

`python3 -m kaytap.relock RUN` reads loop_cycles.csv, standby.dat and loop.dat of a run and prints:

| Figure | Meaning |
|---|---|
| counted_from | the exit's start, the standby pin falling, or line_en rising in a deck without the pin |
| locked | as in the loop bench, over the last 20 cycles |
| relock_ns | from the exit's start to the tap 0 edge of the first cycle from hold's release on after which the error stays within 5 ps of the mean of the last 20 cycles |
| static_error_ps, spread_ps | signed mean and peak-to-peak spread of the error over the last 20 cycles |
| clk_div_restart_ns, line_on_ns, pfd_en_ns, hold_release_ns | clk_div's first rising edge, line_en rising, pfd_en rising and hold falling, from the exit's start |
| entry_move_mv | vctl when line_en rises less vctl at time zero, which is hold's entry step |
| hold_step_mv, hold_kick_mv | vctl two periods after hold falls less vctl just before, and vctl's largest excursion in between |
| largest_error_after_release_ps | the error of largest magnitude from hold's release on, and largest_offset_after_release_ps the same taken from the final mean |

Relock is not counted before hold falls, because the loop is open until then. `tests/test_relock.py` checks the figures on runs of known settling, kick and step, both orders of each pick, a run that never settles, and missing, garbled and short files.

### Start points

The start point files `tests/cases/standby_exit_C_P.sp` (corner C, exit_phase P) set the band, start_vctl and exit_phase. The lock vctl at each corner and 105 C is the mean vctl over the last 20 cycles of a loop bench run of 218 cycles (`python3 -m kaytap.loopbench --start-point FILE --cycles 220` with the start point that the bench's own first run at that corner chose, runs lock105long-tt, -ss and -ff), whose vctl moved by 0.04 to 0.05 mV over those cycles. The droop is the hold bench's at that corner and 105 C, as the model bench measured it in the same runs.

| 105 C | tt | ss | ff |
|---|---|---|---|
| band | 1 | 0 | 2 |
| lock vctl (V) | 0.85506 | 0.77985 | 0.98986 |
| static phase error of that run (ps) | 1.16 | 11.55 | 18.97 |
| held droop over 1 ms (mV) | -3.25 | -2.95 | -3.59 |
| start_vctl (V) | 0.85181 | 0.77690 | 0.98627 |
| closed run's CPU (s) | 852 | 875 | 893 |

The loop bench as it stands at 105 C (130 cycles at tt and ff, 150 at ss, runs lock105-tt, -ss and -ff, `signoff sim signoff/kaytap.toml loop --corner C --at temp=105 -j 1`) locked at every corner, with static phase errors of 0.67, 10.65 and 21.45 ps, output spacing of 2.01, 5.45 and 14.87 ps and bench CPU of 883, 1013 and 1293 s. At ff the model's fit gave no start there (no fitted band reaches 804 ps inside the window), so the bench searched its own and took band 2. Its vctl was still falling at the end, and a start taken from it put the exit 7 mV from the loop's rest (failure note loop_standby-start-unsettled), so the start points come from the longer runs. ff at 105 C is not one of the configuration's corners. Its output spacing of 14.87 ps there lies above the 12.6 ps of row output_spacing, and its power of 20.8 mW is read at a corner where the power row does not apply.

Each run was

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=RUN SIGNOFF_VDD=V SIGNOFF_CORNER=C \
        python3 -m kaytap.loopbench --deck benches/loop_standby.sp --start-point tests/cases/standby_exit_C_P.sp --cycles 215
    python3 -m kaytap.relock RUN

with the header and netlist that `signoff sim signoff/kaytap.toml loop --corner C --at temp=105 -j 1` writes, stopped once they were written (runs env-tt, env-ss and env-ff). Their headers carry .temp 105 and vdd 1.8, 1.71 and 1.89 V. The closed deck steps at most 10 ps, as the loop bench does.

### Results

Nine runs on the schematic with the standby gating, at 105 C, each at one corner and release point, named relock-C-P:

| Run | locked | relock (ns) | hold falls (ns) | static error (ps) | spread (ps) | entry move (mV) | hold step, kick (mV) | largest error after release (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| relock-tt-0p10 | 1 | 150.1 | 149.6 | -1.13 | 0.52 | +7.0 | -4.5, -9.3 | -2.8 (+3.7) | 1129 |
| relock-tt-0p45 | 1 | 151.7 | 150.2 | -1.15 | 0.54 | +7.1 | +4.0, -8.9 | -4.2 (-3.1) | 1063 |
| relock-tt-0p80 | 1 | 172.6 | 150.8 | -1.11 | 0.52 | +7.1 | -8.8, -14.0 | +5.5 (+6.6) | 1207 |
| relock-ss-0p10 | 1 | 150.2 | 149.7 | -10.97 | 0.34 | +6.1 | -4.0, -7.6 | -14.1 (-3.2) | 1146 |
| relock-ss-0p45 | 1 | 151.8 | 150.2 | -10.94 | 0.37 | +6.1 | -5.3, -8.7 | -13.4 (+3.3) | 1031 |
| relock-ss-0p80 | 1 | 180.8 | 150.8 | -10.89 | 0.44 | +6.1 | -8.2, -11.9 | -13.9 (+5.5) | 1147 |
| relock-ff-0p10 | 1 | 162.9 | 149.6 | -19.08 | 0.55 | +8.8 | -6.6, -12.4 | -22.2 (+5.6) | 1103 |
| relock-ff-0p45 | 1 | 151.7 | 150.2 | -19.06 | 0.51 | +8.8 | +0.9, -13.0 | -20.7 (-1.6) | 1095 |
| relock-ff-0p80 | 1 | 172.6 | 150.7 | -19.11 | 0.58 | +8.8 | -11.3, -17.6 | -20.1 (+8.7) | 1310 |

The columns are: locked, relock_ns, hold_release_ns, static_error_ps, spread_ps, entry_move_mv, hold_step_mv and hold_kick_mv, largest_error_after_release_ps with largest_offset_after_release_ps in brackets, and the closed run's CPU seconds (cpu_s of the loop bench, 215 cycles).

Every run locked, at -1.1, -10.9 and -19.1 ps of static error at tt, ss and ff, within 0.7 ps of the corner's long loop run (-1.16, -11.55 and -18.97 ps). The exit is the same at every corner. clk_div restarts 8.0 to 8.3 ns after the pin falls, line_en rises 33.8 to 34.9 ns after it, pfd_en 102.6 ns later and hold falls 149.6 to 150.8 ns after the pin. Before hold falls the line lies 2 to 4 ps from its final error at every corner, so the droop and hold's entry step (+6.1 to +8.8 mV) cost nothing by then. What relock adds beyond hold's release comes from the release itself. vctl falls by 4.0 to 11.3 mV across it (except at 0.45 T at tt and ff, where it reads +4.0 and +0.9 mV), which slows the line, and the error then rises for about six cycles before the loop takes it back.

| Relock from the pin (ns) | 0.10 T | 0.45 T | 0.80 T |
|---|---|---|---|
| tt | 150.1 | 151.7 | 172.6 |
| ss | 150.2 | 151.8 | 180.8 |
| ff | 162.9 | 151.7 | 172.6 |

The model's relock in the merged code is 95 periods from the pin, 152.7 ns at every corner: 22 periods of the divider's restart and the synchroniser, 72 of the exit waits and one of tracking (kaytap.model.relock_ns, the droop moving the line by a few ps). The model bench was not rerun for it. Where the error stays inside 5 ps through the release (all three 0.45 T runs and tt and ss at 0.10 T) the transistors read 150.1 to 151.8 ns. That is up to 2.6 ns less than the model, which rounds the restart up to 6 periods for a pin that falls at the worst point of the period, where the deck drops it a quarter period into ref's high phase. At 0.80 T at every corner and at ff at 0.10 T the release pushes the error past the band. The worst run, ss at 0.80 T, splits into 34.9 ns from the pin to line_en (8.3 ns of it the divider's restart), 102.6 ns of exit wait to pfd_en, 13.2 ns to hold's release and 30.0 ns of settling after it. There the release lowered vctl by 8.2 mV (11.9 mV at its largest), and the error went from 3.1 ps below its final mean to 5.5 ps above. At ff and 0.80 T the step is -11.3 mV and the error overshoots by 8.7 ps, and at ff and 0.10 T it overshoots by 5.6 ps, which costs 13.3 ns. The worst relock, 180.8 ns, is 18 % of the specification's 1 us, so the pump's hold steps are left as they are (signoff/pending, pump_hold_steps).

Before the standby gating was merged, the same deck without the standby pin and clock_stop, counted from line_en rising, was run at 0.45 T from the first start points (runs relock-trial-tt, -ss and -ff-0p45, 190 cycles, 854, 814 and 837 s) and at 0.10 T from the present ones (runs relock-pre-tt, -ss and -ff-0p10, 190 cycles, 951, 901 and 902 s). The 0.10 T runs relocked 116.5, 116.6 and 129.3 ns after line_en rose, against 115.8 to 116.3 ns to hold's release, and with the restart's 33.8 ns added they agree with the gated runs within 0.2 ns at tt and ss. At ff the gated run reads 162.9 ns against 163.1 ns. The gating therefore leaves the exit unchanged but for the divider's restart and the synchroniser.

The earlier standby-exit runs at tt (runs pump3-exit-0p10, -0p45 and -0p80) used the lock point of the loop bench at 27 C, stepped at 20 ps, had holdb's pull-up in the pump at 4 um and counted from line_en. They relocked 139.2, 117.7 and 117.1 ns after line_en rose, with the worst release at 0.10 T rather than 0.80 T. The present runs step at 10 ps, start from the lock point at 105 C and have the pull-up at 2 um, and which release point overshoots most has moved with them.

The closed loop with hold high until pfd_en rises, as the sequencer does after a preset, was run with a copy of benches/loop.sp in which hold rises at 0.1 ns and falls with pfd_en (`KAYTAP_LOOP_DECK` set to it, `signoff sim signoff/kaytap.toml loop --corner tt -j 1`, run pump3-loop-tt, with holdb's pull-up at 4 um and 20 ps steps). It read locked 1, phase_error_ps 1.79, output_spacing_ps 1.62, settle_cycles 87, initial_error_ps 54.2, model_error_pct 31.4, with model_cpu_s 222 and cpu_s 770. vctl rose from the first cycle after the release (0.8056 V at cycle 44 to 0.8149 V at cycle 48, with the line 45 to 61 ps slow), where the previous pump had pumped the wrong way for 40 cycles (run me-loop2-tt). The run's vctl also shows hold's entry step (+5 mV in the first cycles) and its return at the release (-5.6 mV at cycles 43 and 44).

## Supply ripple

The ripple bench (`python3 -m kaytap.ripplebench`, deck `benches/ripple.sp`) runs the loop bench's circuit with 20 mV of 10 MHz sine on the IP's supply (20 mV amplitude, 40 mV peak to peak), while the reference and the bench's own drivers keep a clean supply. The ripple is on from time zero, so the operating point sees vdd itself. The filter starts at the loop's rest point for the corner, the line settles open loop for the loop bench's 44 cycles, pfd_en rises, and after 6 more cycles the bench reads the last three ripple periods (300 ns, 187 cycles) of a 238-cycle run.

The figure is the peak-to-peak deviation of clk_sample2's rising edges from the ideal grid n T over those three periods, the 180-degree sampling output at code 8. Only the spread counts, as the output sits a fixed delay from the reference. The same reading on tap 0 and tap 4 and on the line's error (tap 4 less tap 0 less T/2) splits the figure, and the means of the three ripple periods taken apart show whether the loop had settled (jitter_drift_ps). The bench logs a drift above 1 ps on stderr. It also checks that the supply really swings 40 mV peak to peak over the window, and refuses a run whose vctl at time zero is not the start vctl.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | peak-to-peak of clk_sample2's rising edges against n T over the three ripple periods (row supply_ripple) |
| jitter_pp_period1_ps to _period3_ps, jitter_drift_ps | the same over each ripple period, and the spread of the three periods' means |
| tap0_pp_ps, tap4_pp_ps, line_error_pp_ps | the same reading on tap 0 and tap 4 rising, and on the line's error |
| phase_error_ps, vctl_pp_mv, vctl_mean_v | mean line error, and vctl's swing and mean over the window |
| start_band, start_vctl_v, start_recorded | start point, and whether it came from the table of rest points |

The start points at tt, ss and ff are the band that the noise bench's lock passes choose and the loop's mean vctl under ripple in the first runs of the bench (runs ripple2-tt, -ss and -ff), which ran the lock passes first and 31 cycles after pfd_en. The lock passes cost 140 to 550 s of CPU, and with them the bench would pass 30 CPU minutes at ff. Any other corner still runs them. A rest point that no longer matches the design shows as drift between the ripple periods.

The runs, on the schematic at the configuration's corners (tt 1.8 V and 27 C, ss 1.71 V and 105 C, ff 1.89 V and -40 C):

| Run | clk_sample2 (ps pp) | tap 0 (ps pp) | tap 4 (ps pp) | line error (ps pp) | vctl (mV pp) | drift (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ripple2-tt | 21.60 | 26.00 | 4.66 | 27.76 | 5.09 | 0.01 | 290 + 1718 |
| ripple2-ss | 31.03 | 31.51 | 16.82 | 26.58 | 5.30 | 0.72 | 140 + 1667 |
| ripple2-ff | 14.75 | 23.84 | 10.29 | 26.08 | 3.57 | 0.01 | 546 + 1911 |
| ripple3-ff, the bench as it stands | 14.75 | 23.82 | 10.29 | 26.07 | 3.62 | 0.23 | 1657 |
| CI of commit 0be944a, tt | 21.60 | 25.91 | 5.36 | 27.75 | 5.41 | 0.15 | 1675 |
| CI of commit 0be944a, ss | 30.77 | 31.61 | 16.10 | 24.66 | 4.79 | 0.59 | 1579 |
| CI of commit 0be944a, ff | 14.75 | 23.82 | 10.29 | 26.07 | 3.62 | 0.23 | 1677 |

The stretch row asks for 5 ps, so it is missed by a factor of 3 to 6 at every corner. The split shows where the ripple enters. Tap 0 moves by 24 to 32 ps, so the reference path (the reference buffer, the three dummy stages and the dcc's trim) carries most of it, and the line's delay from tap 0 to tap 4 moves by 26 to 28 ps in the opposite sense, which leaves tap 4 at 5 to 17 ps. The loop hardly helps at 10 MHz, above its 4 to 6.5 MHz bandwidth, and vctl moves by only 3.6 to 5.3 mV. The 180-degree output takes the inverted taps 0 and 1, so it follows tap 0 and half a stage. A sampling clock within 5 ps under this ripple needs the line and the reference path on a regulated supply, or stages whose delay does not follow vdd. Neither is in this design, and the row stays in signoff/pending as a miss.

The ripple itself costs no CPU, as a run of 31 cycles without it took the same time (runs cost-A and cost-B, 322 and 326 s), and neither trtol = 10, gear integration nor a looser reltol saved more than 7 % (the edges moved by 0.007 ps at reltol = 2e-3). The run's CPU follows its cycles, about 6.5 to 7 s a cycle at ff on this machine, so the bench's 238 cycles at ff took 1657 s (run ripple3-ff, one run beside two others), within 30 CPU minutes but with little to spare, and on a slower machine or under more load it may pass them.
