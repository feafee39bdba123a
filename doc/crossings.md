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

## PFD, pump and lock sampler

Benches `pump` and `sampler`. The rows are pfd_reset (250 ps), pump_match (2%), pfd_null_skew (3 ps) and lock_window (25 ps or more). The pump columns are from the present pump, which stops its currents by cuts in hold and keeps its biases (doc/pump.md), run as `signoff sim benches/crossings/crossings.toml pump --corner NAME -j 1 --out /work/runs/pump3-pump-NAME`. The next column is the null of the pump before the hold cuts, with nfet pull-ups on its up drivers and low-Vt input pairs in its amplifiers, then the null and up current of the pump before that change, and t_w from the sampler, which did not change.

| Crossing | reset_ps | pump_mismatch_pct | null_skew_ps | null_skew_ps before the hold cuts | null_skew_ps with the first drivers | pump up current at V_LO with the first drivers (uA) | t_w_ps |
|---|---|---|---|---|---|---|---|
| ss_cold | 162.7 | 0.36 | -1.17 | -1.86 | -18.8 (missed) | 92.1 | 110.0 |
| ff_low_hot | 111.4 | 0.27 | 1.32 | 1.64 | 2.73 | 209.1 | 78.5 |
| tt_rc_high | 119.5 | 0.45 | 2.00 | 1.74 | 1.01 | 122.9 | 84.0 |
| tt_rc_low | 119.5 | 0.11 | 0.85 | 0.43 | 0.66 | 207.8 | 84.0 |
| ss_rc_low | 145.3 | 0.29 | -0.71 | -0.49 | 0.26 | 230.5 | 112.0 |
| ff_rc_high | 95.6 | 0.46 | 3.87 (missed) | 4.27 (missed) | 2.58 | 83.5 | 65.6 |

With the first drivers, at ss_cold the pump's current fell to 92 uA and its up switches turned off through a slow pfet pull-up, so the pump itself gave 18.8 ps of offset. The new drivers fixed that, but they leave 3.87 ps at ff_rc_high (4.27 ps before the hold cuts), where the pump runs at its lowest current (83 uA), so the row pfd_null_skew misses at that crossing. All of it is the pump's own part (4.86 ps, against an off-edge part of 0.78 ps), and it has not been split further. The pump current follows the bias core's resistor corner, from 83 to 230 uA over the crossings against about 156 uA at the three corners, and the loop bandwidth follows it.

## Output buffer

Bench `buffer`, driven alone from an interpolator-like source of 367 mV pp.

| Crossing | delay (ps) | delay change for 24% less swing (ps) | duty error (%) |
|---|---|---|---|
| ss_cold | 640.0 | 2.25 | -1.64 |
| ff_low_hot | 396.0 | 6.73 | 1.19 |
| tt_rc_high | 509.3 | 3.99 | -1.48 |
| tt_rc_low | 403.2 | 4.80 | 1.31 |
| ss_rc_low | 456.2 | 7.60 | 3.44 |
| ff_rc_high | 515.3 | 1.00 | -4.88 |

The buffer's duty error reaches -4.9% at ff_rc_high and 3.4% at ss_rc_low, against -0.7 to 1.5% at the three corners. The specification sets no limit on the sampling clocks' duty, so it is recorded here and not listed.

## Held filter

Bench `hold`, which runs at 105 C whatever the crossing's temperature, because the row is taken there. Each figure is the droop of vctl over 1 ms of standby from 0.8 V (`signoff sim benches/crossings/crossings.toml hold --corner NAME -j 1`, about 5 s of CPU each).

| Crossing | droop_mv | leak_na |
|---|---|---|
| ss_cold (run at 105 C) | 2.96 | -0.0147 |
| ff_low_hot | 3.71 | -0.0147 |
| tt_rc_high | 2.93 | -0.0146 |
| tt_rc_low | 3.66 | -0.0146 |
| ss_rc_low | 3.70 | -0.0147 |
| ff_rc_high (run at 105 C) | 2.90 | -0.0144 |

Every crossing holds the row (125 mV) by a wide margin. The droop moves with the resistor corner rather than the transistors', by less than 1 mV.

## Duty-cycle corrector

Bench `dcc`, row dcc_duty (3 ps). Each error cell gives tap0_duty_error_signed_ps for the 48/52, 50/50 and 52/48 references, and the next cell the largest trim_move_mv (in magnitude) and the largest settle_cycles of the three. The first columns are the committed dcc with its 9 kohm zero resistor (runs cross-dcc-NAME), the last ones a 6.8 kohm resistor that was tried and not kept (runs cross-mend-dcc-NAME, the same command on a copy of the project with that change):

    signoff sim benches/crossings/crossings.toml dcc --corner NAME -j 1

| Crossing | 9 kohm, error (ps) | move (mV), settle | CPU (s) | 6.8 kohm, error (ps) | move (mV), settle | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold | -0.15, +0.27, +0.66 | 0.03, 37 | 130 | -0.22, +0.23, +0.65 | 0.04, 39 | 150 |
| ff_low_hot | +1.66, +1.58, +1.48 | 0.35, 59 | 140 | +1.71, +1.61, +1.51 | 0.40, 60 | 153 |
| tt_rc_high | +0.29, +0.04, -0.20 | 0.53, 79 | 156 | -0.51, -0.64, -0.78 | 0.23, 60 | 145 |
| tt_rc_low | +0.77, +0.43, +0.11 | 0.18, 53 | 142 | +0.63, +0.31, -0.03 | 0.17, 55 | 148 |
| ss_rc_low | +2.15, +2.13, +2.02 | 0.43, 59 | 133 | +2.28, +2.29, +2.18 | 0.48, 60 | 133 |
| ff_rc_high | -3.38, -3.73, -3.51 (missed) | 1.78, 78 | 212 | +0.29, -0.12, -0.77 | 0.33, 79 | 170 |

A settle_cycles of 78 or 79 means that the error did not stay within 1 ps of its settled mean before the end of the 80 cycles. The row misses at ff_rc_high by 0.73 ps and holds at the other five crossings, closest at ss_rc_low (+2.15 ps). There the integrator still rises by 0.33 to 0.43 mV over the last 20 cycles, which shortens tap 0's high time, so the loop is still shedding the line's start tail in the window.

The miss at ff_rc_high is the loop ringing. We split the 50/50 figure over its window (cycles 59 to 78) with 200-cycle copies of that run's deck that print every cycle, one as run and one with hold kept high after the operating point (runs cross-hand-ffrch-050 and cross-hand-ffrch-050-held, 203 and 171 s of CPU):

| Part, ff_rc_high, 50/50 | ps |
|---|---|
| line alone, settled (held run, cycles 179 to 198) | +5.46 |
| line alone, rest of its start tail | +0.48 |
| dcc correction | -9.68 |
| closed loop | -3.73 |

After the release at cycle 32 tap 0 swung to -31.8 ps (cycle 40) and +20.4 ps (cycle 56), and on with a period of about 31 cycles, losing only about 40% of each swing every half period. The window caught the third half swing. Over cycles 179 to 198 the loop read -0.31 ps, so it does settle. tt_rc_high shows the same slow ring, smaller (settle_cycles 79 and 0.53 mV of trim move over the last 20 cycles).

Copies of the deck with the zero resistor at 11.3 and 13.5 kohm rang harder (-6.15 and -6.98 ps in the window), while 6.8 and 5.6 kohm read -0.12 and +1.52 ps (failure notes, "dcc: loop rang at ff with high resistors and capacitors"). With 6.8 kohm the dcc testbench met the row at every crossing (last columns above) and at the three corners (table below), but the loop still rang at ff_rc_high, and the pi testbench, which runs the dcc on the line, lost its figure at ss. Its lock passes read 817.0 ps in band 0 and 791.0 ps in band 1 after 48 periods, both outside their 10 ps window, so it took no band (run cross-mend-pi-ss, 258 s of CPU). The resistor therefore stays at 9 kohm. The three corners, `signoff sim signoff/kaytap.toml dcc --corner C -j 1` (runs cross-base-dcc-C on an unchanged copy of the project, cross-mend-dcc-C with 6.8 kohm):

| Reference | tt, 9 kohm | tt, 6.8 kohm | ss, 9 kohm | ss, 6.8 kohm | ff, 9 kohm | ff, 6.8 kohm |
|---|---|---|---|---|---|---|
| 48/52 (ps) | +0.12 | -0.16 | -0.74 | -1.17 | +0.74 | +0.71 |
| 50/50 (ps) | -0.14 | -0.39 | -0.90 | -1.16 | -0.29 | -0.34 |
| 52/48 (ps) | -0.41 | -0.63 | -1.02 | -1.10 | -1.29 | -1.33 |
| largest trim move (mV), settle_cycles | 0.12, 50 | 0.07, 50 | 0.05, 58 | 0.14, 56 | 0.07, 46 | 0.08, 48 |
| CPU (s) | 142 | 137 | 135 | 120 | 247 | 207 |

Note that the dcc testbench biases pb from an ideal 10 uA. In the top level pb comes from the bias core, whose current follows the resistor corner (the pump's current spans 84 to 231 uA over the crossings), so the dcc's gain at ff_rc_high is probably lower there than in the testbench, and at ss_rc_low higher.

Bench `dcc_hold`, the integrator held at 0.45 V for 1 ms in standby at the crossing's own temperature (`signoff sim benches/crossings/crossings.toml dcc_hold --corner NAME -j 1`, runs cross-dcc_hold-NAME). No row is set on it.

| Crossing | trim_droop_mv | trim_leak_pa | CPU (s) |
|---|---|---|---|
| ss_cold | +0.36 | 0.73 | 2.0 |
| ff_low_hot | -2.40 | -4.86 | 1.9 |
| tt_rc_high | +0.41 | 0.82 | 1.8 |
| tt_rc_low | +0.51 | 1.04 | 2.0 |
| ss_rc_low | +0.79 | 1.59 | 2.1 |
| ff_rc_high | +0.48 | 0.96 | 2.6 |

Fast and hot, the integrator falls by 2.4 mV, against a rise of 0.46 to 0.62 mV at the three corners. At those corners the output switch's pfet pushes the integrator up and its nfet pulls it down (Reference buffer and duty-cycle corrector, Hold), so fast and hot the nfet's leakage presumably wins, which was not split here. At the line trim's slope at ff (-10.5 ps/mV, measured cold) the 2.4 mV are about +25 ps of tap 0's high time at standby exit, which the dcc takes out after hold falls.

## Interpolator

Bench `pi`, row pi_dnl (0.5 LSB), `signoff sim benches/crossings/crossings.toml pi --corner NAME -j 1` (runs cross-pi-NAME). The runs at ss_cold, ff_low_hot, ss_rc_low and ff_rc_high used the committed dcc. Those at tt_rc_high and tt_rc_low, and the design runs made from the tt_rc_high deck, had the dcc's 6.8 kohm zero resistor that was tried and not kept (Duty-cycle corrector), which moves tap 0's duty while the line starts.

| figure | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| band, vctl_v | 0, 0.806 | 1, 0.772 | 1, 0.944 | 2, 0.935 | 1, 0.785 | 0, 0.879 |
| line_delay_ps (spread over the sweep) | 800.1 (3.4) | 804.6 (1.7) | 806.9 (1.9) | 803.4 (0.5) | 804.3 (0.2) | 779.9 (34.4) |
| tap2_swing_mv | 477 | 680 | 653 | 785 | 774 | 291 |
| tap_spacing_ps | 197.8 | 199.2 | 203.3 | 200.4 | 200.1 | 184.4 |
| lsb_ps | 12.27 | 12.08 | 13.23 | 12.49 | 12.40 | 9.40 |
| dnl_lsb | 0.209 | 0.156 | 0.707 (missed) | 0.138 | 0.123 | 4.257 (missed) |
| inl_lsb | 0.26 | 0.36 | 1.26 | 0.37 | 0.23 | 4.26 |
| wrap_step_lsb | 1.21 | 1.11 | 1.23 | 1.14 | 1.12 | 1.52 |
| code0_offset_ps | -8.0 | -6.9 | -12.8 | 0.8 | -1.2 | -123.9 |
| pi_swing_code0_mv | 337 | 700 | 436 | 793 | 811 | 234 |
| buffer_delay_ps | 635.9 | 381.4 | 503.3 | 392.6 | 438.1 | 512.8 |
| buffer_swing_skew_ps | 1.6 | 3.9 | 2.8 | 1.9 | 3.6 | 1.1 |
| duty_error_pct | -2.92 | 0.21 | -4.70 | 0.19 | 2.72 | -13.56 |
| pi_current_ua (A with its bias share) | 141 | 275 | 171 | 300 | 318 | 117 |
| buffer_current_ua | 287 | 460 | 331 | 490 | 502 | 266 |
| CPU (s) | 328 | 438 | 488 | 603 | 403 | 530 |

The row misses at ff_rc_high (4.26 LSB) and tt_rc_high (0.707 LSB). Both figures come from the testbench, which read the line before its taps' duty had settled, and the cell meets the row at both crossings when the same deck sweeps later.

At ff_rc_high the taps swing only 0.29 V pp in band 0, and their duty was still ringing when the sweep began at period 24. From the sweep's waveforms (run cross-hand-pi-ffrch, 480 s of CPU), tap 3's high time ran from -336 to +91 ps off T/2 over the sweep and tap 4's from -414 to +201 ps, and the tap 2 to tap 3 spacing went from 274 to 144 ps and back to 205 ps. The pairs are AC coupled, so a tap's duty error shifts the crossing they see, and A (taps 2 and 3) and B (taps 3 and 4) see different taps. Reading each code against B in the same period does not cancel that. A copy of the deck that holds the bench loop to period 78 and sweeps from period 80 (run cross-hand-pi-ffrch-late, 820 s of CPU) read 0.185 LSB, an INL of 0.38 LSB, a wrap step of 1.05 LSB, code0_offset_ps +5.3, a line delay of 802.8 ps with 0.75 ps of spread and a tap spacing of 199.7 ps. The failure notes ("pi testbench read a ringing line with high resistors and capacitors") give the per-code split.

At tt_rc_high the largest steps are the first three (1.71, 1.38 and 1.18 LSB), and the later ones lie between 0.68 and 1.02 LSB, with a wrap step of 1.23 LSB. Over codes 0 to 7 (periods 25 to 39) tap 3's high time still moved from -47 to -2 ps off T/2, tap 4's from -101 to +18 ps and the tap 2 to tap 3 spacing from 224.5 to 197.0 ps (run cross-hand-pi-ttrch, 494 s of CPU). The late copy of the deck (run cross-hand-pi-ttrch-late, 818 s of CPU) read 0.291 LSB, with its largest step the wrap step (1.29 LSB), an INL of 0.29 LSB, a line delay of 803.9 ps with 0.1 ps of spread and a tap spacing of 200.9 ps.

The lock passes also chose other bands than the line testbench's search at tt_rc_high and tt_rc_low. There the line testbench finds 804 ps first in band 0 (vctl 0.772 V) and band 1 (0.770 V), while the pi testbench's loop left band 0 at 789.8 ps and band 1 at 816.4 ps after its 48 periods, outside its 10 ps window, and went on to band 1 (0.944 V) and band 2 (0.935 V). At tt_rc_high that means the interpolator was read on taps of 0.65 V pp, where band 0 gives them 0.34 to 0.37 V pp.

The testbench now starts the line without a kick and keeps its loop running through the sweep (Phase interpolator and output buffer, Testbench). Rerun at tt_rc_high with the committed dcc (run cpu-pi-new4-tt_rc_high, 214 s of CPU), its lock pass held band 0 at 803.9 ps (vctl 0.761 V), the band that the line testbench's search takes, and the sweep read the interpolator on taps of 0.28 V pp:

| figure, tt_rc_high | before (band 1, 6.8 kohm dcc resistor) | now (band 0) |
|---|---|---|
| band, vctl_v | 1, 0.944 | 0, 0.761 |
| line_delay_ps (spread over the sweep) | 806.9 (1.9) | 811.5 (20.5) |
| tap2_swing_mv | 653 | 281 |
| lsb_ps | 13.23 | 13.17 |
| dnl_lsb | 0.707 | 0.504 |
| inl_lsb | 1.26 | 1.10 |
| wrap_step_lsb | 1.23 | 0.98 |
| code0_offset_ps | -12.8 | +26.4 |
| duty_error_pct | -4.70 | 1.59 |

The row misses by 0.004 LSB. The smallest steps are the first three (0.50, 0.61 and 0.82 LSB) and the largest lie in the middle (1.36, 1.35 and 1.37 LSB over codes 4 to 7), an S-shaped curve rather than the settling steps at the start that the earlier run showed. The line's mean delay still moved by 20.5 ps over the sweep, against 1.1 ps at tt, so the line in band 0 with high resistors and capacitors is not settled at period 24 even without the kick, and the figure is not yet split between the bench and the cell on 0.28 V pp taps. The 0.291 LSB of the late hand run was read in band 1 and does not apply to band 0. ff_rc_high was not rerun.

## Line

Bench `line`, rows ref_min, ref_max, band_overlap, tap_swing and stage_delay, `signoff sim benches/crossings/crossings.toml line --corner NAME -j 1` (runs cross-line-NAME). The line testbench leaves the dcc's trim unconnected, so the zero resistor does not enter.

| figure | ss_cold | ff_low_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| vctl_high_trip_v, vctl_low_trip_v (V) | 0.995, 0.625 | 0.995, 0.625 | 1.045, 0.655 | 1.045, 0.655 | 0.995, 0.625 | 1.097, 0.694 |
| ref_min_mhz | 198.3 | 276.9 | 171.8 | 297.5 | 304.9 | 151.3 |
| ref_max_mhz | 856.9 | 1122.8 | 942.6 | 1170.1 | 994.3 | 990.1 |
| band_overlap_pct | 20.0 | 26.6 | 21.5 | 24.5 | 17.3 | not measured |
| band 0 (ps) | 584 to 998 | 445 to 721 | 530 to 897 | 427 to 674 | 503 to 747 | 505 to none (no tap 4 edge) |
| band 1 (ps) | 782 to 1323 | 557 to 946 | 738 to 1326 | 534 to 891 | 618 to 935 | 741 to 1563 |
| band 2 (ps) | 1102 to 1843 | 748 to 1323 | 1092 to 2051 | 715 to 1242 | 797 to 1243 | 1165 to 2411 |
| band 3 (ps) | 1535 to 2522 | 1023 to 1806 | 1620 to 2911 | 966 to 1681 | 1034 to 1640 | 1810 to 3304 |
| band at 804 ps, vctl_622 (V) | 0, 0.814 | 1, 0.774 | 0, 0.772 | 1, 0.770 | 1, 0.797 | not measured |
| k_dl_ns_per_v | -1.98 | -0.71 | -0.75 | -0.58 | -0.74 | not measured |
| tap 0 to 4 swing (V pp) | 0.438 0.471 0.489 0.497 0.480 | 0.693 0.676 0.668 0.666 0.649 | 0.370 0.360 0.357 0.357 0.342 | 0.535 0.524 0.519 0.518 0.507 | 0.815 0.802 0.797 0.798 0.780 | not measured |
| stage 1 to 4 rise (ps) | 203.1 197.6 197.9 198.1 | 203.1 201.3 201.9 202.5 | 201.1 197.8 198.6 198.0 | 201.2 199.3 200.2 200.6 | 199.3 197.9 198.7 200.2 | not measured |
| tap_swing_spread_pct | 7.76 (missed) | 3.36 | 4.21 | 2.65 | 2.30 | not measured |
| stage_delay_spread_ps | 4.00 (missed) | 0.94 | 2.19 | 0.97 | 1.18 | not measured |
| line current at 804 ps (mA) | 0.81 | 1.56 | 0.83 | 1.32 | 1.74 | not measured |
| tap common mode at 804 ps (V) | 0.51 | 0.69 | 0.73 | 0.66 | 0.57 | not measured |
| tail_margin_mv | 51.1 | 10.8 | 92.7 | 40.0 | -30.2 | 174.8 |
| tap_swing_min_pp_v (band ends) | 0.25 | 0.54 | 0.30 | 0.46 | 0.62 | 0.11 |
| tap 4 over tap 0 at the slow ends, bands 0 to 3 | 1.17 1.15 1.11 1.04 | 0.90 0.93 0.96 0.97 | 0.90 0.94 0.98 0.99 | 0.91 0.94 0.97 0.98 | 0.93 0.95 0.97 0.98 | 0.71 0.87 0.96 0.97 |
| CPU (s) | 615 | 695 | 745 | 603 | 469 | 1195 |

The rows are met at ff_low_hot, tt_rc_high, tt_rc_low and ss_rc_low. tt_rc_high comes closest, with a tap_swing of 4.21% (tap 4 at 0.342 V pp against 0.370 V at tap 0), where the 622 MHz point falls into band 0 at 0.83 mA of line current. At ss_rc_low the least tail margin over the band ends is -30.2 mV, so the tail of stage 2 leaves saturation there (the line document gives 8.2 mV at ss). No row is set on it.

At ss_cold tap_swing (7.76%) and stage_delay (4.00 ps) miss. ss_cold is the same point as `signoff sim signoff/kaytap.toml line --corner ss --at temp=-40`, since the ss corner already carries high resistors and capacitors. The earlier figures at that point (8.20% and 4.17 ps, Delay line, Results) were taken on the line before it had the shared gate-bias divider and the trim ports of the last dummy stage. Both misses come from tap 0. Its swing is 0.438 V pp against a mean of 0.475 V (-7.8%), while taps 1 to 4 lie at -0.8, +2.9, +4.7 and +1.0%. Stage 1 takes 203.1 ps against 197.6 to 198.1 ps for stages 2 to 4, 4.0 ps above the mean of 199.2 ps, and the other stages lie within 1.7 ps of it. That is the known shortfall of the dummy loads at slow and cold (Delay line, Known shortfalls): the 622 MHz point lies in band 0 at 0.81 mA, the dummy outputs are heavier than a tap there, and tap 0 arrives with too little swing and a slow edge.

At ff_rc_high the testbench stopped without a figure for any row. In its ten-period run at band 0's slow end (vctl 0.714 V, 1.818 ns period) tap 4 gave no crossing in the last two periods, and every later figure rests on that delay. A 30-period design run of that point from the same netlist (run cross-hand-line-ffrch-b0, 74 s of CPU) shows that the line carries 0.53 mA there, that the swing falls from 0.157 V pp at tap 0 through 0.137, 0.127 and 0.123 V to 0.115 V at tap 4, and that tap 4 misses its crossing in 9 of the first 12 periods and toggles in every period from period 12 on. The bias core's current is lowest with high resistors (the pump's current is lowest at ff_rc_high, above), so the replica's 2 Iu floor leaves band 0's slow end only that 0.53 mA, where the stages no longer hold the swing. Band 0's fast end and bands 1 to 3 were measured (ref_max 990 MHz, ref_min 151 MHz), and band_overlap, the 622 MHz point, tap_swing and stage_delay were not. The pi testbench held band 0 at 804 ps there at vctl 0.879 V with taps of 0.29 V pp.

## Not run yet

The loop bench has not been run at the crossings.
