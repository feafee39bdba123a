# Crossings

The specification's corners pair slow transistors with hot and low supply, and fast transistors with cold and high supply, and they move the resistors and capacitors with the transistors. The crossings below take the combinations that those corners leave out: slow transistors cold, fast transistors hot at the low supply, and the passives against the transistors. They are defined in `benches/crossings/crossings.toml`, which includes the project's configuration and adds six corners, so any bench runs at them with

    signoff sim benches/crossings/crossings.toml BENCH --corner NAME -j 1

The crossings are not in CI. Every figure here is from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_low_hot | ff | 1.71 V | 105 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_rc_low | ss | 1.71 V | 105 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

## Results

The figures are from the design of commit 9604bdd: the line with band 0's top at 8.7 Iu and the replica at a line stage's current density (Delay line, Bias), the dcc with pfet_01v8 followers (Reference buffer and duty-cycle corrector, pfet_01v8 followers) and the pump with short pfet_01v8 pairs in its amplifiers (PFD, charge pump and loop filter). Every bench ran once at every crossing with the command above and `--out cross-BENCH-NAME`, so the runs are named cross-BENCH-NAME (cross-line-ss_cold and so on). Earlier rounds used the same names on earlier designs, and their figures are no longer quoted here except where marked.

| Row (limit) | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| ref_min (450 MHz or less) | 200.8 | 285.8 | 176.1 | 305.5 | 309.8 | no figure |
| ref_max (800 MHz or more) | 928.5 | 1232.8 | 994.2 | 1266.9 | 1066.4 | no figure |
| band_overlap (10 % or more) | 29.5 | 36.7 | 27.4 | 33.1 | 24.7 | no figure |
| tap_swing (5 % or less) | 8.24 (missed) | 3.34 | 4.17 | 2.60 | 2.20 | no figure |
| stage_delay (3 ps or less) | 3.83 (missed) | 1.10 | 2.40 | 1.07 | 1.18 | no figure |
| dcc_duty (3 ps or less, worst reference) | 1.93 | 1.93 | 0.83 | 0.16 | 2.22 | 2.16 |
| pi_dnl (0.5 LSB or less) | 0.147 | 0.188 | 0.407 | 0.087 | 0.122 | no figure |
| pfd_reset (250 ps or less) | 162.7 | 111.4 | 119.5 | 119.5 | 145.3 | 95.6 |
| pump_match (2 % or less) | 0.46 | 0.24 | 0.44 | 0.09 | 0.28 | 0.43 |
| pfd_null_skew (3 ps or less, magnitude) | 1.07 | 1.05 | 2.05 | 0.59 | 1.15 | 5.03 (missed) |
| lock_window (25 ps or more) | 110.0 | 78.5 | 84.0 | 84.0 | 112.0 | 65.6 |
| held_droop (125 mV or less) | 2.95 | 3.68 | 2.91 | 3.64 | 3.68 | 2.88 |
| lock (1) | 0 (missed) | 1 | 1 | 1 | 1 | no figure |
| static_phase_error (25 ps or less) | 57.0 (missed) | 10.7 | 2.29 | 3.28 | 4.79 | no figure |
| output_spacing (12.6 ps or less) | 23.2 (missed) | 7.86 | 1.32 | 0.89 | 3.20 | no figure |
| power_active (mW, 14 at tt) | 8.12 | 13.84 | 10.97 | 15.57 (missed) | 13.83 | no figure |
| model_agreement | not measured | not measured | not measured | not measured | not measured | not measured |

"no figure" means that the testbench stopped before it printed the row, which counts as a miss. The sections below give the causes, and the design runs that split them, which are plain ngspice runs of copies of the testbench's own netlist.

CPU of each run in seconds, user and system time of signoff and ngspice together, with up to four runs beside each other:

| Bench | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| line | 706 | 548 | 555 | 549 | 632 | 1285 |
| dcc | 139 | 146 | 149 | 171 | 163 | 220 |
| pi | 283 | 407 | 373 | 364 | 318 | 626 |
| pump | 147 | 132 | 132 | 136 | 134 | 160 |
| sampler | 131 | 131 | 147 | 144 | 132 | 138 |
| buffer | 5.6 | 5.6 | 5.6 | 5.3 | 5.6 | 5.7 |
| hold | 4.9 | 4.1 | 4.3 | 4.1 | 4.4 | 4.0 |
| dcc_hold | 1.8 | 1.7 | 1.5 | 1.5 | 1.9 | 2.0 |
| loop | 2100 | 1596 | 2162 | 2051 | 1645 | 2449 |

## Closed loop

Bench `loop`, rows lock, static_phase_error (25 ps), output_spacing (12.6 ps), power_active (14 mW) and model_agreement, runs cross-loop-NAME. At every crossing the model's fit gave no start point, so the bench searched its own and model_agreement was not measured. The fits stopped on a band 0 level that had not settled, on a reset pulse that the gain deck could not read, or on curves that did not reach 50 ps slow of lock. The model bench now places further slow-side levels until its curve covers the loop's start (Sampled loop model, Bench model), which may cure the last kind, but the loop was not run at the crossings again after that change. The start band is the loop bench's own choice, which need not be the line testbench's band at 804 ps.

| figure | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| start band, vctl (V) | 1, 0.834 | 1, 0.662 | 1, 0.820 | 2, 0.820 | 1, 0.675 | 0, 0.734 |
| locked | 0 (missed) | 1 | 1 | 1 | 1 | no figure |
| phase_error_ps | 57.0 (missed) | 10.7 | 2.29 | 3.28 | 4.79 | no figure |
| output_spacing_ps | 23.2 (missed) | 7.86 | 1.32 | 0.89 | 3.20 | no figure |
| power_mw | 8.12 | 13.84 | 10.97 | 15.57 (missed) | 13.83 | no figure |
| vctl_drift_mv | 0.02 | 0.07 | 0.61 | 0.02 | 0.04 | no figure |
| CPU (s) | 2100 | 1596 | 2162 | 2051 | 1645 | 2449 |

At ss_cold the loop stops 57 ps from lock. vctl rose from 0.834 to 0.870 V in about 80 cycles and then stayed within 0.02 mV, with the line 861 ps long at both edges and tap 0's high time within 0.2 ps of T/2. The PFD and pump at that vctl null within 1.39 ps (pump testbench with vnull at 0.87 V, run cross-pump-ss_cold-vnull087, 163 s of CPU), so the 57 ps lies between the taps and the PFD's inputs. In band 1 at ss_cold tap 0 swings 0.35 V pp and tap 4 0.56 V pp in the loop's last cycles, and tap 0's converter then switches later than tap 4's, so we take the 57 ps to be the converters' swing-dependent delay (failure notes, "Converter: rising delay follows the tap swing") on the dummy loads' low tap 0 swing at slow and cold. That was not confirmed with a converter run.

At ff_rc_high the bench stopped without figures, because no cycle before pfd_en gave both tap 4 edges. Its start search took band 0 at 0.734 V, near the band's slow end, where tap 4 misses crossings as in the line testbench. After pfd_en the loop did pull in: tap 4 crossed every cycle from about cycle 60, and vctl rose to 0.867 V with the line at 807 ps by cycle 170, still 3 ps long and moving.

ff_low_hot, tt_rc_high, tt_rc_low and ss_rc_low lock, with 2.3 to 10.7 ps of phase error. At tt_rc_low the loop draws 15.57 mW, and signoff judges power_active missed there, since that crossing is tt with low resistors and capacitors. Every bias current is a share of the bias core's, which rises with low resistors (the pump's current is 207 uA there against about 156 uA at tt), so the power follows it. ff_low_hot and ss_rc_low draw 13.84 and 13.83 mW. The split of the 15.57 mW by block was not run.

## Line

Bench `line` (runs cross-line-NAME). The line testbench leaves the dcc's trim unconnected.

| figure | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| vctl_high_trip_v, vctl_low_trip_v (V) | 0.995, 0.625 | 0.995, 0.625 | 1.045, 0.655 | 1.045, 0.655 | 0.995, 0.625 | 1.097, 0.694 |
| band 0 (ps) | 538 to 996 | 406 to 700 | 503 to 879 | 395 to 659 | 469 to 739 | 471 to none (no tap 4 edge) |
| band 1 (ps) | 720 to 1312 | 501 to 910 | 688 to 1284 | 488 to 865 | 573 to 920 | 674 to 1453 |
| band 2 (ps) | 1011 to 1823 | 666 to 1273 | 1008 to 1990 | 649 to 1206 | 738 to 1220 | 1050 to 2330 |
| band 3 (ps) | 1407 to 2491 | 905 to 1749 | 1482 to 2840 | 871 to 1637 | 955 to 1614 | 1641 to 3243 |
| band at 804 ps, vctl_622 (V) | 0, 0.802 | 1, 0.750 | 0, 0.754 | 1, 0.750 | 1, 0.773 | not measured |
| k_dl_ns_per_v | -2.10 | -0.70 | -0.70 | -0.54 | -0.79 | not measured |
| line delay in the 40-period run at vctl_622 (ps) | 796.9 | 809.3 | 796.6 | 801.2 | 798.1 | not measured |
| tap 0 to 4 swing (V pp) | 0.442 0.476 0.497 0.505 0.488 | 0.680 0.664 0.656 0.653 0.637 | 0.370 0.359 0.356 0.356 0.342 | 0.529 0.519 0.514 0.513 0.502 | 0.797 0.786 0.782 0.782 0.765 | not measured |
| stage 1 to 4, rising (ps) | 202.8 197.7 198.1 198.3 | 203.4 201.4 201.9 202.6 | 201.5 198.1 198.8 198.2 | 201.4 199.4 200.0 200.5 | 200.1 198.4 199.1 200.6 | not measured |
| line current at vctl_622 (mA) | 0.81 | 1.53 | 0.82 | 1.30 | 1.70 | not measured |
| tap common mode at vctl_622 (V) | 0.51 | 0.70 | 0.73 | 0.66 | 0.58 | not measured |
| tail_margin_mv (least at the band ends) | 48.2 | 14.2 | 90.8 | 41.3 | -23.8 | 171.7 |
| tap_swing_min_pp_v (band ends) | 0.25 | 0.53 | 0.30 | 0.46 | 0.61 | 0.12 |
| tap 4 over tap 0 at the slow ends, bands 0 to 3 | 1.19 1.16 1.12 1.05 | 0.90 0.93 0.95 0.97 | 0.89 0.93 0.98 0.98 | 0.90 0.94 0.97 0.97 | 0.93 0.95 0.97 0.98 | 0.79 0.87 0.94 0.96 |

The rows are met at ff_low_hot, tt_rc_high, tt_rc_low and ss_rc_low. tt_rc_high comes closest, with a tap swing spread of 4.17 % and a stage delay spread of 2.40 ps, where the 622 MHz point lies in band 0 at 0.82 mA. At ss_rc_low the least tail margin over the band ends is -23.8 mV (-30.2 mV before the re-size), so the tail of stage 2 still leaves saturation at a band end there. No row is set on it. The swings and stage delays are read in the last periods of a 40-period run at vctl_622, and that run's delay lies up to 7 ps from the 804 ps that the ten-period search runs found, because the line is still shedding its start ring after ten periods.

At ss_cold tap_swing (8.24 %) and stage_delay (3.83 ps) miss, as they did before the re-size (7.76 % and 4.00 ps). Both come from tap 0 again. Its swing is 0.442 V pp against a mean of 0.481 V (-8.2 %), while taps 1 to 4 lie at -1.0, +3.1, +4.9 and +1.3 %. Stage 1 takes 202.8 ps rising and 203.0 ps falling against a mean of 199.2 ps over the eight delays, and the other stages lie within 1.5 ps of the mean. That is the shortfall of the dummy loads at slow and cold (Delay line, Known shortfalls). The 622 MHz point lies in band 0 at 0.81 mA, the dummy outputs are heavier than a tap there, and tap 0 arrives with too little swing and a slow edge. The re-size left the line current at the point as it was and raised |K_DL| from 1.98 to 2.10 ns/V.

At ff_rc_high the testbench stopped without a figure for any row, as in the round before. Its ten-period run at band 0's slow end (vctl 0.714 V) found no tap 4 crossing in the last two periods, the band's slow end was read as 10^12 ps, and the search for the 622 MHz point then stayed at the window's top edge and ended in a division by zero. The figures it printed before it stopped are in the table. They include ref_max (1062.1 MHz, band 0's fast end), ref_min (154.2 MHz, band 3's slow end) and the overlaps of bands 1 to 3 (38.4 and 42.0 %), but signoff judged none of them.

We split this with three design runs:

- A 30-period run at band 0's slow end, vctl 0.714 V and a 1.695 ns period (run cross-design-line-ffrch-b0, 98 s of CPU). The line carries 0.53 mA there. Tap 0 swings 0.147 V pp and the swing falls along the line to 0.090 V at tap 4. Tap 4's differential mean wanders by up to 0.13 V over the first 12 periods, and tap 4 gives no full pair of crossings in periods 2 to 6 and 9 to 13, where the testbench reads periods 9 and 10. From period 14 on it crosses in every period.
- A copy of the testbench whose band 0 slow-end runs last 30 periods instead of 10 (run cross-design-line-ffrch-b0long, 1031 s of CPU). Band 0 then reaches 966.5 ps at its slow end, which gives band_overlap 38.4 % (bands 1 and 2) and leaves ref_min and ref_max as above. Its search for the 622 MHz point failed in the same way, though: at vctl 0.833 V and the 1.608 ns period the ten-period run again found no tap 4 crossing in its last two periods.
- The same copy with every search run at the 1.608 ns period also 40 periods long (run cross-design-line-ffrch-search40, 1124 s of CPU). It found the 622 MHz point in band 0 at vctl 0.868 V (K_DL -1.32 ns/V, 0.74 mA), with tap swings of 0.260, 0.249, 0.247, 0.248 and 0.238 V pp and stage delays of 205.8, 196.2, 199.4 and 202.0 ps rising and 205.1, 195.1, 199.5 and 204.9 ps falling. That is a tap_swing of 4.63 % and a stage_delay of 5.87 ps, which would miss the row.

The spread is the line's own and not its start ring. An 80-period run at that point (run cross-design-line-ffrch-622long, band 0, vctl 0.868 V, 1.608 ns period, 10 ps steps, 179 s of CPU) reads the same figures from period 40 on within 0.3 ps, and over periods 70 to 79 stage delays of 205.3, 195.5, 199.3 and 203.3 ps, rising and falling alike, a stage_delay of 5.37 ps and a tap_swing of 4.55 %. It is the pattern of the ff corner (Delay line, Stage delays at ff) at a lower current. Tap 0 has the largest swing but a slower edge than taps 1 to 3 (0.46 V/ns at its rising crossing against 0.48 to 0.50 V/ns), so stage 1 is slow and stage 2 fast while the edge settles along the line. Tap 4, the heaviest tap, has the slowest edge (0.45 V/ns) and the least swing, so stage 4 is slow too. At ff the same pattern leaves 2.37 ps.

So band 0 does cover 804 ps at ff_rc_high, but for 10 to 13 periods after a start its far taps do not yet switch every period, and the testbench's ten-period runs cannot read it. Read with longer runs, the line meets tap_swing there and misses stage_delay. At the 622 MHz point the line carries 0.74 mA, the least of any corner or crossing, and 0.53 mA at band 0's slow end, because the bias core's current is lowest with high resistors and the replica's 2 Iu floor sets band 0's slow end.

## Duty-cycle corrector

Bench `dcc`, row dcc_duty (3 ps), runs cross-dcc-NAME. Each error cell gives tap0_duty_error_signed_ps for the 48/52, 50/50 and 52/48 references, and the next cell the largest trim_move_mv (in magnitude) and the largest settle_cycles of the three.

| Crossing | error (ps) | move (mV), settle |
|---|---|---|
| ss_cold | -0.34, +0.80, +1.93 | 0.03, 35 |
| ff_low_hot | +0.88, +1.42, +1.93 | 0.53, 59 |
| tt_rc_high | -0.50, -0.66, -0.83 | 0.24, 55 |
| tt_rc_low | +0.07, +0.14, +0.16 | 0.24, 54 |
| ss_rc_low | +1.52, +1.88, +2.22 | 0.54, 59 |
| ff_rc_high | -1.45, -1.98, -2.16 | 0.72, 78 |

The row is met at every crossing, closest at ss_rc_low (+2.22 ps). ff_rc_high, which missed with the low-threshold followers (-3.38 to -3.73 ps, failure notes, "dcc: loop rang at ff with high resistors and capacitors"), now reads -1.45 to -2.16 ps. A settle_cycles of 78 means that the error has not stayed within 1 ps of the window's mean by the end of the 80 cycles, so the loop still rings there. A 200-cycle copy of that run's deck with the 50/50 reference, which prints the error of every cycle (run cross-design-dcc-ffrch-200, 178 s of CPU), shows the ring:

| cycle | 39 | 55 | 71 | 87 | 104 | 120 to 198 |
|---|---|---|---|---|---|---|
| tap 0 error (ps) | -23.8 | +7.7 | -5.1 | +0.7 | -1.7 | -0.6 to -1.0 |

The window (cycles 59 to 78) reads -1.98 ps, of which -0.81 ps is the settled error (cycles 179 to 198) and the rest is the ring's tail. The first half swing now loses about two thirds of its size, against about 40 % with the low-threshold followers. At ss_cold the error follows the reference's duty by 2.3 ps from 48/52 to 52/48 with the trim settled (0.03 mV over the last 20 cycles), against 0.8 ps in the round before. That has not been split.

Note that the dcc testbench biases pb from an ideal 10 uA. In the top level pb comes from the bias core, whose current follows the resistor corner (the pump's current spans 83 to 230 uA over the crossings), so the dcc's gain at ff_rc_high is probably lower there than in the testbench, and at ss_rc_low higher.

Bench `dcc_hold`, the integrator held at 0.36 V for 1 ms in standby at the crossing's own temperature (runs cross-dcc_hold-NAME). No row is set on it.

| Crossing | trim_droop_mv | trim_leak_pa |
|---|---|---|
| ss_cold | +0.45 | 0.90 |
| ff_low_hot | -1.83 | -3.70 |
| tt_rc_high | +0.50 | 1.02 |
| tt_rc_low | +0.64 | 1.29 |
| ss_rc_low | +0.90 | 1.82 |
| ff_rc_high | +0.61 | 1.23 |

Fast and hot the integrator falls by 1.83 mV (2.40 mV with the low-threshold followers at 0.45 V), against a rise of 0.57 to 0.77 mV at the three corners. The output switch's pfet pushes the integrator up and its nfet pulls it down (Reference buffer and duty-cycle corrector, Hold), so fast and hot the nfet's leakage presumably wins, which was not split. At the line trim's slope at ff (-10.5 ps/mV, measured cold) the 1.83 mV are about +19 ps of tap 0's high time at standby exit, which the dcc takes out after hold falls.

## Interpolator

Bench `pi`, row pi_dnl (0.5 LSB), runs cross-pi-NAME, with the testbench that starts the line without a kick and keeps its loop running through the sweep (Phase interpolator and output buffer, Testbench).

| figure | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| band, vctl_v | 0, 0.799 | 2, 0.929 | 0, 0.742 | 1, 0.742 | 1, 0.762 | no band held 804 ps |
| line_delay_ps (spread over the sweep) | 803.9 (5.7) | 803.8 (0.7) | 812.1 (22.2) | 804.1 (0.8) | 803.9 (0.3) | |
| tap2_swing_mv | 479 | 906 | 281 | 503 | 764 | |
| tap_spacing_ps | 199.6 | 201.4 | 204.1 | 200.8 | 200.2 | |
| lsb_ps | 12.63 | 12.60 | 13.36 | 12.62 | 12.51 | |
| dnl_lsb | 0.147 | 0.188 | 0.407 | 0.087 | 0.122 | no figure |
| inl_lsb | 0.48 | 0.39 | 0.92 | 0.26 | 0.30 | |
| wrap_step_lsb | 1.15 | 1.19 | 0.97 | 1.00 | 1.10 | |
| code0_offset_ps | +3.7 | +0.2 | +26.4 | +0.2 | -0.4 | |
| pi_swing_code0_mv | 340 | 753 | 295 | 692 | 811 | |
| buffer_delay_ps | 636.2 | 381.3 | 504.4 | 393.3 | 438.5 | |
| buffer_swing_skew_ps | 1.6 | 3.6 | 4.3 | 2.3 | 3.5 | |
| duty_error_pct | -1.65 | 0.28 | 1.40 | 0.23 | 2.65 | |
| pi_current_ua (A with its bias share) | 141 | 276 | 170 | 298 | 318 | |
| buffer_current_ua | 287 | 460 | 330 | 490 | 501 | |

The row is met at five crossings. tt_rc_high comes closest with 0.407 LSB (0.504 LSB on the line before its re-size, run cpu-pi-new4-tt_rc_high). Its steps keep the S shape of that run: 0.66, 0.62 and 0.81 LSB over codes 0 to 3, 1.41, 1.37 and 1.35 LSB over codes 4 to 7, and 0.86 to 1.26 LSB after that. The line's mean delay still moves by 22.2 ps over the sweep there, so the figure is still read on a line that is settling in band 0 on 0.28 V pp taps. At ff_low_hot the lock passes took band 2, where the line testbench takes band 1, because the band 1 pass read 816.3 ps after its 40 periods, 12 ps from 804 ps and outside its 10 ps window. The interpolator was therefore read on taps of 0.91 V pp.

At ff_rc_high no lock pass held 804 ps. Band 0 read 881.0 ps in period 41 at vint 0.877 V, and bands 1 to 3 ended with vint at -0.50, -0.74 and -1.04 V and no tap 4 crossing. We reran bands 0 and 1 of the lock passes for 120 periods with their waveforms written out (run cross-design-pi-ffrch-lock, 745 s of CPU). In both, tap 4 sits on one side for periods 4 to 8 after the start, with a differential mean of +0.2 to +0.46 V, and the bench's detector, which reads tap 4's sign at tap 0's edges, integrates that as a line that is too fast. It drives vint below the bench's clamp at 0.32 vdd (0.605 V), by period 7 in band 1 and period 16 in band 0. At the clamp the line runs at its least current, and the taps swing 0.14 to 0.15 V pp at tap 0 and 0.09 to 0.12 V at tap 4 in band 0, and about 0.09 V and 0.02 to 0.07 V in band 1, where tap 4 misses most of its crossings, as at band 0's slow end in the line testbench. Band 0 leaves the clamp in period 19, its tap 4 crosses in every period from period 27, and it first comes within 10 ps of 804 ps in period 42, one period after the pass's reading. Over periods 81 to 119 it holds a mean of 804.4 ps at vint 0.868 V with taps of 0.26 V pp (tap 0) and 0.23 V pp (tap 4). Single periods still read 790 to 825 ps there, at the lock passes' 50 ps time step. Band 1 stays at the clamp for all 120 periods.

A copy of the testbench that runs only band 0's lock pass, for 120 periods with the delay read in period 111, and starts the sweep at period 80 instead of 24 (run cross-design-pi-ffrch-late, 734 s of CPU) read 796.3 ps in its lock pass at vint 0.867 V and then dnl_lsb 0.171, inl_lsb 0.11, wrap_step_lsb 1.05, lsb_ps 12.55, code0_offset_ps -0.7, a line delay of 803.6 ps with 0.65 ps of spread, a tap spacing of 199.9 ps, taps of 0.245 V pp and a duty error of -4.51 %. So the cell meets the row at ff_rc_high once the line has settled, and the miss is the lock passes, which start the line and the bench's loop together and read it after 40 periods.

## PFD, pump and lock sampler

Benches `pump` and `sampler`, rows pfd_reset (250 ps), pump_match (2 %), pfd_null_skew (3 ps) and lock_window (25 ps or more), runs cross-pump-NAME and cross-sampler-NAME. The split columns are the on-edge, off-edge and pump's own parts of the null (PFD, charge pump and loop filter, Null skew), and the currents are i_up_lo, i_dn_lo, i_up_hi and i_dn_hi.

| Crossing | null_skew_ps | split on / off / pump (ps) | pump_mismatch_pct | reset_ps | pump currents (uA) | t_w_ps |
|---|---|---|---|---|---|---|
| ss_cold | -1.07 | 0.18 / 2.81 / 1.56 | 0.46 | 162.7 | 91.7 / 92.1 / 91.8 / 92.2 | 110.0 |
| ff_low_hot | 1.05 | -0.14 / 0.45 / 1.64 | 0.24 | 111.4 | 208.3 / 208.7 / 207.4 / 207.2 | 78.5 |
| tt_rc_high | 2.05 | -0.26 / 1.33 / 3.64 | 0.44 | 119.5 | 122.4 / 122.9 / 122.3 / 122.2 | 84.0 |
| tt_rc_low | 0.59 | -0.26 / 1.34 / 2.19 | 0.09 | 119.5 | 207.0 / 207.2 / 206.5 / 206.4 | 84.0 |
| ss_rc_low | -1.15 | 0.07 / 1.81 / 0.59 | 0.28 | 145.3 | 229.5 / 230.2 / 228.9 / 228.7 | 112.0 |
| ff_rc_high | 5.03 (missed) | -0.21 / 0.78 / 6.02 | 0.43 | 95.6 | 83.1 / 83.4 / 83.2 / 83.1 | 65.6 |

pfd_null_skew misses at ff_rc_high with 5.03 ps, against 3.87 ps with the low-threshold pairs (runs pump3-pump-NAME, PFD, charge pump and loop filter, Crossings). All of the miss is again the pump's own part, 6.02 ps against 4.86 ps before, while the on-edge and off-edge parts did not move. That is 0.59 fC a cycle at the bench's slope of 0.117 fC/ps, against 0.50 fC before. ff_rc_high is the crossing with the lowest pump current (83 uA) and the fastest edges, so a fixed charge offset gives the most time there. The short pairs moved the null at the other crossings by -0.44 to +0.10 ps. The part has not been split further. The pump current follows the bias core's resistor corner, from 83 to 230 uA over the crossings against about 156 uA at the three corners, and the loop bandwidth follows it. The sampler's t_w is the same as in the round before.

## Output buffer

Bench `buffer`, driven alone from an interpolator-like source of 367 mV pp (runs cross-buffer-NAME).

| Crossing | delay (ps) | delay change for 24 % less swing (ps) | duty error (%) |
|---|---|---|---|
| ss_cold | 640.0 | 2.25 | -1.64 |
| ff_low_hot | 396.0 | 6.73 | 1.19 |
| tt_rc_high | 509.3 | 3.99 | -1.48 |
| tt_rc_low | 403.2 | 4.80 | 1.31 |
| ss_rc_low | 456.2 | 7.60 | 3.44 |
| ff_rc_high | 515.3 | 1.00 | -4.88 |

The buffer's duty error reaches -4.9 % at ff_rc_high and 3.4 % at ss_rc_low, against -0.7 to 1.5 % at the three corners. The specification sets no limit on the sampling clocks' duty, so it is recorded here and not listed.

## Held filter

Bench `hold`, which runs at 105 C whatever the crossing's temperature, because the row is taken there (runs cross-hold-NAME). Each figure is the droop of vctl over 1 ms of standby from 0.8 V.

| Crossing | droop_mv | leak_na |
|---|---|---|
| ss_cold (run at 105 C) | -2.95 | -0.0147 |
| ff_low_hot | -3.68 | -0.0147 |
| tt_rc_high | -2.91 | -0.0146 |
| tt_rc_low | -3.64 | -0.0146 |
| ss_rc_low | -3.68 | -0.0147 |
| ff_rc_high (run at 105 C) | -2.88 | -0.0144 |

Every crossing holds the row (125 mV) by a wide margin. The droop moves with the resistor corner rather than the transistors', by less than 1 mV.

## Not run

Every bench of the configuration except logic, reset, model, line_temp and taps ran once at every crossing in this round. The line testbench's figures at ff_rc_high come only from the design runs above, because the testbench itself stops there, and pi_dnl at ff_rc_high comes only from the late-sweep copy of the pi testbench. The model bench was run only inside the loop bench, whose fit gave no start point at any crossing.
