# Delay line

The line is three dummy stages driven by the reference buffer, four delay stages and an end-load stage, with a load bank on every stage output. The line delay D is tap 4 minus tap 0, taken at the p-minus-n zero crossings. At lock D is half the reference period (804 ps at 622 MHz), so every stage works at 45 degrees of phase.

## Stage

Each stage is an NMOS source-coupled pair (W=16 L=0.25) with diode-connected pfet loads (W=3 L=0.2), a cross-coupled pfet pair beside them (W=1.25 L=0.2), an NMOS swing limiter (W=0.42 L=4, gate at vdd) between the outputs and an NMOS tail (W=48 L=0.5) on vbn. Every tail is a vctl-set share of the beta multiplier's current, so the delay follows R times C of the kit.

The cross-coupled pair is what makes the stage regenerate. At balance it carries current like a diode but gives back its conductance differentially, so the load seen by the pair is the diode's conductance less 0.42 of itself. Without it the stage had a gain of about one at 45 degrees once it carried its real tap loads, and the swing fell from tap to tap. At half the diode width (W=1.5) the duty of the taps no longer settled, which is where hysteresis starts (see the failure notes), and at W=1.0 the swing still fell by about 3% a stage. The pair costs about 25% more delay for the same current.

The pair's gates are AC coupled through 162 fF of MIM and biased at about 0.58 vdd through 20 kohm of res_high_po, because a DC-coupled stage has no headroom at ss, -40 C and 1.71 V. The coupling time constant is about 3.2 ns.

Each coupling network turns a duty error into a shift of the next gate's mean and removes it only over a few time constants, so the chain of eight of them rings in duty for tens of nanoseconds after any kick. In the loop this is a start-up effect only. A testbench must start its clock without a kick (see Measurement) and read swings and stage delays after about 50 periods.

## Dummy stages

Tap 0 must carry the swing and duty that every later tap carries. The swing relaxes only slowly towards its loaded value, so the dummy stages are loaded like taps. The outputs of the first two carry 106 fF in series with 3.45 kohm, plus 8 fF, which is the admittance of a converter and two interpolator pairs at 622 MHz (next section). The third dummy drives tap 0 itself. The first dummy takes the buffer's full CMOS swing.

## Tap loads

Every tap carries the next stage, one converter, two interpolator input pairs (tap 4 through the dummy interpolator) and 8 fF of wire, and tap 0 also the dcc input. An AC run at tt with the tap biased at 0.65 V gives, per tap side at 622 MHz:

| load | capacitance | conductance |
|---|---|---|
| converter | 23 fF | 0.158 mS |
| two interpolator pairs | 12 fF | 0.034 mS |
| wire (estimate) | 8 fF | |

The converter's self-biased first inverter makes its input look like about 94 fF in series with 4.8 kohm. Its conductance is about a quarter of a diode load's at the lock current, and it is the main loss of gain that the cross-coupled pair makes up.

## Bands

The load bank switches three thermometer segments per output at the bottom plate with NMOS switches to vss. The band decode (band1 band0 to seg1 seg2 seg3) sits once in the line and drives all eight banks, because a decode in every bank cost 112 devices. The bank has no always-on base any more: with the cross-coupled loads the stage is slower for the same current, and band 0 then reached only 688 MHz at ss.

| band | segments on | added C per output |
|---|---|---|
| 0 | none | 0 fF |
| 1 | seg1 | 39 fF |
| 2 | seg1, seg2 | 91 fF |
| 3 | seg1, seg2, seg3 | 163 fF |

## Bias

The bias core is a PMOS beta multiplier (M1 W=2 L=1 on pb, M2 W=8 L=1 over 13 kohm of res_high_po) with a start-up, 20 uA at tt. A pfet W=2 L=1 on pb gives 10 uA (Iu).

In replica_bias a steering pair (W=6 L=0.5) compares vctl with vdd/2 and steers up to 6 Iu into a target diode that also carries a fixed 1.5 Iu, so the replica current spans 1.5 to 7.5 Iu. The steered share was 4.5 Iu, and it was raised so that band 0 reaches 800 MHz at ss. The replica stage (load W=2.125 L=0.2, pair device W=8 L=0.25, tail W=9.6 L=0.5) mirrors that current through its load, and its output is vbn itself, which drives its own tail. Every line tail then carries five times the replica current, 75 to 375 uA at tt. The replica load is a quarter of both stage halves, diode and cross-coupled device together, because at balance both carry the stage current at one gate voltage. line_en low pulls vbn to vss.

## Device count

| | before | now |
|---|---|---|
| MOS | 196 | 128 |
| res_high_po | 28 | 36 |
| MIM | 70 | 72 |
| total | 294 | 236 |

The count is of delay_line with its stages and banks. The replica bias has 14 MOS, 4 resistors and 1 MIM, as before.

## Usable vctl window

vctl_monitor sets its trips from a res_high_po divider. The line testbench finds both trips at the corner with a DC sweep of vctl through 1 kohm in 10 mV steps and prints them (vctl_high_trip_v, vctl_low_trip_v). The steps were 5 mV, and at tt the trips moved by 2.5 mV with the coarser sweep. A comparator offset of 20 mV is allowed at each end, so every range figure is taken from the low trip plus 20 mV to the high trip minus 20 mV.

## Measurement

The line testbench loads every tap as the top level does (next stage, converter, two interpolator pairs with codes at mid scale, the dummy interpolator on tap 4, the dcc on tap 0, and the top level's estimated wire loads). The sampling buffers behind the interpolators are left out. The loads run from their own supply, which the trip sweep turns off together with the line.

The clock starts from mid-supply with a quarter-period first phase. The operating point then has both clock chains at the same level, and no coupling capacitor of the line sees a net charge from the first half cycle. Either kick made the duty of tap 4 ring by up to 300 ps over the first 40 ns.

Each band is run at both window edges. Every point runs twice, the second time at twice the delay found by the first, so each delay is read at a period of twice its own value. Those runs are ten periods long, and they read the mean of the rising and falling line delays, which cancels the duty error that is still settling. The 622 MHz point (vctl_622) is then found in the first band that reaches 804 ps by regula falsi at the 1.608 ns period itself, and K_DL comes from runs 10 mV either side of it. The swings, stage delays, common mode and currents are read from a 50-period run at vctl_622, in its last periods.

| figure | meaning |
|---|---|
| bandN_min_ps, bandN_max_ps | line delay at the window's high and low edge (trip minus or plus 20 mV) in band N |
| tapK_swing_pp_v | peak-to-peak of tapKp minus tapKn at vctl_622 |
| stageK_rise_ps, stageK_fall_ps | tap K minus tap K-1 at the rising and falling zero crossings, stages 1 to 4 |
| tap_swing_spread_pct | largest swing off the mean of taps 0 to 4, in percent |
| stage_delay_spread_ps | largest of the eight stage delays off their mean |
| bandN_slow_tap4_to_tap0 | tap 4 over tap 0 swing at the slow end of band N, from the ten-period run |

The line's delay at both window edges in every band is what the loop model needs for its per-band line curve.

## Swing and delay before and after

The review's loop run at tt measured tap swings of 0.306, 0.245, 0.211, 0.186 and 0.167 V and stage delays rising (falling) of 214 (195), 207 (203), 202 (201) and 202 (203) ps. With the real tap loads on the old stage and two dummies, a design run at tt, band 1, vctl 0.858 V and 45 ns (plain ngspice, schematic) split that as follows:

| tap | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| swing (V pp) | 0.365 | 0.312 | 0.283 | 0.263 | 0.248 |
| stage rise (ps) | | 194.0 | 196.0 | 192.4 | 191.9 |
| stage fall (ps) | | 194.2 | 194.2 | 194.2 | 195.9 |

The swing fell by 15% at stage 1 (tap 0 came from a lightly loaded dummy) and by 6 to 9% a stage after it, where the stage gain at 45 degrees was below one. The stage delays were already within 2.2 ps once the duty had settled. The 20 ps spread in the loop came from tap 0's duty error, which the review's run had not let settle.

The same run on the new stage, and with the new dummies, gave:

| design run (tt, 80 ns) | swings taps 0 to 4 (V pp) | swing spread | delay spread |
|---|---|---|---|
| W=1.0, band 0, 0.80 V | 0.345 0.327 0.317 0.312 0.303 | 7.5% | 1.8 ps |
| W=1.25, band 0, 0.83 V | 0.426 0.415 0.410 0.409 0.398 | 3.4% | 1.5 ps |
| W=1.5, band 0, 0.858 V | 0.520 0.518 0.516 0.517 0.504 | 2.1% | 2.9 ps, duty wandering |

The line testbench at the 622 MHz point now gives:

| figure | tt | ss | ff |
|---|---|---|---|
| tap0_swing_pp_v | 0.579 | 0.632 | 0.465 |
| tap1_swing_pp_v | 0.579 | 0.637 | 0.452 |
| tap2_swing_pp_v | 0.576 | 0.643 | 0.442 |
| tap3_swing_pp_v | 0.576 | 0.648 | 0.441 |
| tap4_swing_pp_v | 0.566 | 0.625 | 0.433 |
| stage1 rise, fall (ps) | 202.2, 202.4 | 204.8, 204.8 | 202.9, 203.9 |
| stage2 rise, fall (ps) | 200.3, 200.5 | 201.0, 201.0 | 198.9, 200.2 |
| stage3 rise, fall (ps) | 201.0, 201.3 | 200.2, 200.3 | 199.4, 201.3 |
| stage4 rise, fall (ps) | 201.0, 201.4 | 198.9, 199.0 | 199.9, 202.9 |
| tap_swing_spread_pct | 1.56 | 1.92 | 4.10 |
| stage_delay_spread_ps | 1.16 | 3.53 | 2.70 |
| tap0_high_ps | 803.6 | 804.1 | 804.9 |

At ss the stage delays fall steadily along the line, and stage 1 is 3.5 ps above the mean. Its input, tap 0, swings 1 to 2.5% less than taps 1 to 3, because the RC dummy load matches a converter's input at tt but is heavier than it at ss. A dummy load built like the converter's input (a coupling capacitor into a self-biased inverter) would track it across corners.

## Results

Schematic with junction areas and the real tap loads. The signoff corners are tt at 1.8 V and 27 C, ss at 1.71 V and 105 C, ff at 1.89 V and -40 C, and ss at 1.71 V and -40 C.

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| vctl_high_trip_v (V) | 1.045 | 0.992 | 1.095 | 0.985 |
| vctl_low_trip_v (V) | 0.665 | 0.625 | 0.695 | 0.625 |
| ref_min_mhz | 204.3 | 173.5 | 246.6 | 179.7 |
| ref_max_mhz | 1137.1 | 896.2 | 1356.0 | 939.1 |
| band_overlap_pct | 29.1 | 24.9 | 47.3 | 37.3 |
| band 0 ps | 440 to 786 | 558 to 995 | 369 to 732 | 532 to 1056 |
| band 1 ps | 609 to 1190 | 797 to 1464 | 497 to 1080 | 761 to 1495 |
| band 2 ps | 864 to 1759 | 1124 to 2090 | 716 to 1525 | 1073 to 2060 |
| band 3 ps | 1228 to 2447 | 1568 to 2882 | 1029 to 2027 | 1500 to 2783 |
| band at 804 ps | 1 | 0 | 1 | 0 |
| vctl_622 (V) | 0.878 | 0.781 | 0.888 | 0.808 |
| k_dl_ns_per_v | -1.10 | -1.21 | -1.41 | -2.45 |
| line current at 804 ps (mA) | 1.44 | 1.05 | 1.24 | 0.71 |
| bias core, replica and monitor (mA) | 0.166 | 0.140 | 1.24R | 0.71R |
| tap common mode at 804 ps (V) | 0.64 | 0.68 | 0.71 | 0.53 |
| tap_swing_min_pp_v (band ends) | 0.27 | 0.39 | 0.19 | 0.17 |
| tail_margin_mv (least at the band ends) | 65.2 | 13.0 | 120.8 | 49.7 |
| tap 4 over tap 0 at the slow ends, bands 0 to 3 | 0.80 0.86 0.91 0.93 | 0.97 1.03 1.04 1.02 | 0.69 0.80 0.89 0.92 | 1.07 1.07 0.99 0.90 |

Commands, from the project root:

    signoff sim signoff/kaytap.toml line --corner tt
    signoff sim signoff/kaytap.toml line --corner ss
    signoff sim signoff/kaytap.toml line --corner ff
    signoff sim signoff/kaytap.toml line --corner ss --at temp=-40

With a = Icp |K_DL| / C, Icp = 150 uA and C = 4 pF, K_DL gives a = 0.041 at tt, 0.046 at ss and 0.053 at ff (0.092 at ss, -40 C). The ss, -40 C run took 19.3 CPU minutes (the tt and ss runs about 18 minutes of wall time each, CPU not recorded). The signoff ff run was stopped at its 30-minute limit (29.3 CPU minutes) during the search for the 622 MHz point, after its range sweep had printed the ff column's range figures. The bench now has a 60-minute limit. The ff figures at the 622 MHz point come from that run's own deck rerun in plain ngspice from the search on, with the band-end delays of the stopped run entered by hand.

## Temperature

With band 1, vctl fixed at 0.8785 V (the typical 622 MHz point) and a 1.608 ns period, line_temp gives (50-period runs, real tap loads):

| temp | line_delay_ps (rising) | falling |
|---|---|---|
| -40 C | 802.7 | 802.8 |
| 27 C | 803.5 | 806.4 |
| 105 C | 822.5 | 825.3 |

    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=-40
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=27
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=105

The line is slowest hot now, and over -40 to 105 C it moves by about 20 ps, about 18 mV of vctl at the typical K_DL. The vctl monitor's search input is to keep this drift in reserve when a band is chosen.

## Known shortfalls

- stage_delay_spread_ps is 3.53 ps at ss against 3 ps (see above). In the ss, -40 C crossing the tap swing spread is 6.0% and the stage delay spread 4.1 ps, for the same reason. At ff the swing falls towards tap 4 (4.1% spread) while the delays hold 2.7 ps.
- At tt the swing still falls towards tap 4 at the slow end of every band (tap 4 over tap 0 is 0.80 in band 0 and 0.93 in band 3, from ten-period runs). The stage regenerates there only at ss. Stronger cross-coupling makes the duty wander at the fast end, so the slow ends need a different remedy, for example a larger fixed share of the replica current.
- The tail margin at ss is 13 mV at the fast end of band 0, where the line now draws 7.5 Iu a tail.
- K_DL at the 622 MHz point ranges from -1.10 ns/V (tt) to -1.41 ns/V (ff), and -2.45 ns/V at ss, -40 C, so the loop gain varies by -1.10 ns/V (tt) to -1.41 ns/V (ff), and -2.45 ns/V at ss, -40 CR across corners.
