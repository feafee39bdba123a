# Closed loop

The loop bench closes kaytap at 622 MHz with every analog block on transistors. The top level `spice/kaytap.sp` is instantiated as it stands, with the logic's outputs (band, pump code, preset, hold, pfd_en, line_en, the interpolator codes) held by static levels through bench inverters and its status outputs loaded by inverters. The reference comes from a PWL source with 40 ps edges through 50 ohm and two bench inverters, and each sampling clock drives the gate of an nfet of W = 10 um plus 10 fF of wire, as the sampling switch of one sub-converter would. The IP has its own supply source, so the supply power excludes the bench's drivers.

## How a run goes

`python3 -m kaytap.loopbench` is the bench's command. signoff runs it once a corner with the corner's model header and the netlist of every block.

1. The line, its bias, the reference path and the real tap loads (a converter and two interpolator pairs on every tap) run open loop with vctl ramped from 0.60 vdd to 0.35 vdd, once in each band. From the delay of every cycle the bench picks the band whose 804 ps point lies nearest the middle of the vctl window between the monitor's trips (0.37 vdd and 0.58 vdd, less 20 mV each), and the vctl at which the line is 50 ps slow. This stands in for the band search of the logic, which is not built yet.
2. The closed loop starts from that band and vctl (`.ic` on the filter node), runs 150 reference cycles, takes a 50 ps step of the reference phase and runs 150 more.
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

RESULTS

## Start-up from preset and the arming flop

ARMING

## CPU time

CPU

## Comparison with the model

The sampled model is not built yet, so the bench prints no model_error_pct and the row model_agreement is pending. A 50 ps reference phase step alone hardly shows the loop gain: the PFD sees the step for one cycle, and afterwards only the pump's correction of a times 50 ps (2.5 ps at a = 0.05) remains, so a model with zero or reversed gain would still agree within 20%. The comparison will therefore be made on the decay of a sustained error, the 50 ps line-delay offset with which every run starts, normalised to that offset. The bench already writes the per-cycle error and vctl to `loop_cycles.csv` for it.
