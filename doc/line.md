# Delay line

The line is two dummy stages driven by the reference buffer, four delay stages and an end-load stage, with a load bank on every tap so that taps 0 to 4 see the same load. The line delay D is tap 4 rising minus tap 0 rising, taken at the p-minus-n zero crossings. At lock D is half the reference period (804 ps at 622 MHz).

## Stage

Each stage is an NMOS source-coupled pair (W=16 L=0.25) with diode-connected pfet loads (W=3 L=0.2), an NMOS swing limiter (W=0.42 L=4, gate at vdd) between the outputs and an NMOS tail (W=48 L=0.5) on vbn. The pair sits near weak inversion and the loads run at a large Vov, so the DC gain is about 2.3 to 3.8 over the tail range and the pair steers its tail fully. This matters because every stage works at 45 degrees of phase at lock, where a stage with a DC gain of 1.5 (the first cut) has a gain near 1 at 622 MHz and the swing dies along the line. The limiter is kept very weak for the same reason.

The pair's gates are AC coupled through 162 fF of MIM and biased at about 0.58 vdd through 20 kohm of res_high_po, because a DC-coupled stage has no headroom at ss, -40 C and 1.71 V. The coupling time constant is about 3.2 ns, so a testbench must run about four of them before it measures. Note that the first of the two dummy stages takes the buffer's full CMOS swing through its coupling capacitors.

## Bands

The load bank decodes band1 band0 into three thermometer segments per output, switched at the bottom plate by NMOS switches to vss. Every output also carries an always-on 18 fF base. The node has about 110 fF of its own (next pair through its coupling cap, the tap loads, the drains), so each band step is about 1.35 in capacitance.

| band | segments on | added C per output |
|---|---|---|
| 0 | none | 0 fF |
| 1 | seg1 | 39 fF |
| 2 | seg1, seg2 | 91 fF |
| 3 | seg1, seg2, seg3 | 163 fF |

## Bias

The bias core is a PMOS beta multiplier (M1 W=2 L=1 on pb, M2 W=8 L=1 over 13 kohm of res_high_po) with a start-up, 20 uA at tt. A pfet W=2 L=1 on pb gives 10 uA (Iu).

In replica_bias a steering pair (W=6 L=0.5) compares vctl with vdd/2 and steers 4.5 Iu into a target diode that also carries a fixed 1.5 Iu, so the replica current spans 1.5 to 6 Iu. The replica stage (one load W=1.5 L=0.2, one pair device W=8 L=0.25, tail W=9.6 L=0.5) mirrors that current through its load, and its output is vbn itself, which drives its own tail. Every line tail then carries five times the replica current, 75 to 300 uA at tt. The replica's load and pair are a quarter of the stage's two halves while its tail is a fifth, so the replica runs at 0.8 of the stage's current density. That only shifts the replica's common mode a little, and the tail ratio is what sets the line current. The fixed share was raised from 1 Iu so that the slow end of each band keeps enough current to switch. line_en low pulls vbn to vss.

## Usable vctl window

vctl_monitor sets its trips from a res_high_po divider. The line testbench finds both trips at the corner with a DC sweep of vctl through 1 kohm and prints them (vctl_high_trip_v, vctl_low_trip_v). A comparator offset of 20 mV is allowed at each end, so every range figure is taken from the low trip plus 20 mV to the high trip minus 20 mV. At tt this is 0.682 to 1.022 V.

## Measurement

Each band is swept at nine vctl points across the window. Every point runs twice, the second time at a period of twice the delay found by the first, so each delay is read at a period within a few ps of twice its own value. The 622 MHz point (vctl_622) is then found in the first band that reaches 804 ps by regula falsi at the 1.608 ns period itself, and K_DL comes from runs 10 mV either side of it. Note that the bracket from the sweep is read again at 1.608 ns first, because the delay depends on the period by a few ps (the stages do not settle fully within a half period), and a bracket taken from the sweep's own-period values can fail to straddle 804 ps. Swing, common mode and currents are read at that point. The curves go to line_curves.txt in the run folder (header `band vctl delay_ps`) and to `curve` lines in the log.

## Results

Schematic with junction areas, tap loads of two W=2 and one W=1 gate and 5 fF per side. The signoff corners are tt at 1.8 V and 27 C, ss at 1.71 V and 105 C, ff at 1.89 V and -40 C, and ss at 1.71 V and -40 C. Tap swings are peak-to-peak differential. The least tap swing is over taps 1 to 4 and every sweep point.

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| vctl_high_trip_v (V) | 1.042 | 0.991 | 1.095 | 0.988 |
| vctl_low_trip_v (V) | 0.662 | 0.627 | 0.693 | 0.627 |
| ref_min_mhz | 265.3 | 204.4 | 349.1 | 202.4 |
| ref_max_mhz | 1170.6 | 925.2 | 1448.3 | 984.9 |
| band_overlap_pct | 28.5 | 27.8 | 30.1 | 37.3 |
| band 0 ps | 427 to 757 | 540 to 938 | 345 to 614 | 508 to 979 |
| band 1 ps | 589 to 1062 | 734 to 1338 | 470 to 836 | 713 to 1391 |
| band 2 ps | 798 to 1431 | 999 to 1840 | 632 to 1102 | 986 to 1873 |
| band 3 ps | 1081 to 1885 | 1366 to 2447 | 847 to 1432 | 1353 to 2470 |
| band at 804 ps | 1 | 0 | 1 | 0 |
| vctl_622 (V) | 0.858 | 0.770 | 0.793 | 0.791 |
| k_dl_ns_per_v | -1.33 | -1.04 | -0.63 | -1.70 |
| line current at 804 ps (mA) | 0.86 | 0.69 | 0.58 | 0.44 |
| bias core, replica and monitor (mA) | 0.147 | 0.129 | 0.147 | 0.091 |
| tap common mode at 804 ps (V) | 0.61 | 0.63 | 0.73 | 0.50 |
| tap0_swing_pp_v at 804 ps | 0.76 | 0.83 | 0.65 | 0.56 |
| tap4_swing_pp_v at 804 ps | 0.46 | 0.48 | 0.28 | 0.27 |
| tap_swing_min_pp_v (window) | 0.26 | 0.29 | 0.21 | 0.13 |
| tail_margin_mv (least in the window) | 85.9 | 34.5 | 138.6 | 63.9 |

Commands, from the project root:

    signoff sim signoff/kaytap.toml line --corner tt
    signoff sim signoff/kaytap.toml line --corner ss
    signoff sim signoff/kaytap.toml line --corner ff
    signoff sim signoff/kaytap.toml line --corner ss --at temp=-40

## Temperature

With band 1, vctl fixed at 0.858 V (the typical 622 MHz point) and a 1.608 ns period, line_temp gives:

| temp | line_delay_ps |
|---|---|
| -40 C | 826.0 |
| 27 C | 803.8 |
| 105 C | 812.9 |

    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=-40
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=27
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=105

At 27 C line_temp agrees with the line testbench (804.0 ps at vctl_622), so the two measurements are now consistent. The line is slowest cold. Over -40 to 105 C it moves by at most 22 ps, which is about 16 mV of vctl at the typical K_DL but up to about 37 mV near the slow end of a band, where the curve flattens to about 0.6 ns/V.

The vctl window does not hold this drift in reserve by itself. Its edges are the monitor trips less the 20 mV offset allowance and nothing else. The reserve has to come from the band choice. A line locked cold near the slow end of its band will need a lower vctl as it warms, and it would reach the low trip if 804 ps sat within about 25 ps of that band's slow end. So the band search should take the first band whose slow end is at least 30 ps above 804 ps (835 ps or more), and otherwise the next one. Because adjacent bands overlap by 20% or more at every corner (over 150 ps at 804 ps), the next band then holds 804 ps well inside both of its ends. The table below shows how much each corner has with the plain first-band rule.

| corner | band at 804 ps | its slow end | reserve |
|---|---|---|---|
| tt | 1 | 1062 ps | 258 ps |
| ss | 0 | 938 ps | 134 ps |
| ff | 1 | 836 ps | 32 ps |
| ss, -40 C | 0 | 979 ps | 175 ps |

Only ff comes close. There the 30 ps rule just holds, and the band 2 alternative (632 to 1102 ps) would hold 804 ps with room at both ends.

## Known shortfalls

- The inner taps swing 0.46 to 0.48 V pp at 804 ps at tt and ss, but only 0.27 to 0.28 V pp at ff (804 ps falls near the slow end of band 1) and at ss, -40 C (the tail current is lowest cold). At the slow end of every band the least swing is 0.21 to 0.29 V pp, and 0.13 V pp at ss, -40 C.
- With one dummy stage, tap 0 swung more than tap 4 (0.76 against 0.46 V pp at tt), because that stage took the full CMOS swing of the reference buffer. Tap 0 now comes from a second dummy stage, and the tt line bench after that change reads 0.49 against 0.47 V pp, a line current of 1.00 mA, vctl_622 = 0.859 V and K_DL = -1.44 ns/V with all three range rows still met (ref_min 267 MHz, ref_max 1199 MHz, overlap 33.1%). At ss the line bench after the change reads 205 MHz, 965 MHz and 32.0%, and at ff 351 MHz, 1471 MHz and 30.4% (`signoff sim signoff/kaytap.toml line --corner ss`, and ff). The other figures of the table were taken before the change. In the closed loop tap 4 still swings about half as far as tap 0 (see doc/loop.md).
- K_DL at the 622 MHz point ranges from -0.63 ns/V (ff) to -1.69 ns/V (ss, -40 C), so the loop gain varies by about 2.7 across corners.
- At the fast end of the window the tap common mode falls to about 0.45 V, and the pair touches triode at the swing peaks. The tap common mode at 804 ps is 0.50 V at ss, -40 C, which the converter and interpolator inputs must accept.
- Each sweep point measures after eight periods, which is only about two coupling time constants at the fast end of band 0, so the fastest delays may carry a small start-up error.
- The line current at 804 ps rose from 0.60 to 0.86 mA at tt, and it reaches about 1.4 mA at the fast end of the window at ss, 105 C.
