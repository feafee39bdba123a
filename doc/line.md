# Delay line

The line is a dummy stage driven by the reference buffer, four delay stages and an end-load stage, with a load bank on every tap so that taps 0 to 4 see the same load. The line delay D is tap 4 rising minus tap 0 rising, taken at the p-minus-n zero crossings. At lock D is half the reference period (804 ps at 622 MHz).

## Stage

Each stage is an NMOS source-coupled pair (W=8 L=0.15) with diode-connected pfet loads (W=4 L=0.15), an NMOS swing limiter (W=0.42 L=0.5, gate at vdd) between the outputs and an NMOS tail (W=10 L=0.5) on vbn. The pair's gates are AC coupled through 84 fF of MIM and biased at about 0.64 vdd through 30 kohm of res_high_po, because a DC-coupled stage has no headroom at ss, -40 C and 1.71 V (the load's Vsg and the pair's Vgs fill the supply there). The coupling time constant is about 3 ns, so a testbench must run about five of them before it measures. Note that the dummy stage takes the buffer's full CMOS swing through its coupling capacitors, which takes its gates to about 1.95 V at the peak.

## Bands

The load bank decodes band1 band0 into three thermometer segments per output, switched at the bottom plate by NMOS switches to vss. Every output also carries an always-on 68 fF base.

| band | segments on | added C per output |
|---|---|---|
| 0 | none | 0 fF |
| 1 | seg1 | 47 fF |
| 2 | seg1, seg2 | 113 fF |
| 3 | seg1, seg2, seg3 | 206 fF |

## Bias

The bias core is a PMOS beta multiplier (M1 W=2 L=1 on pb, M2 W=8 L=1 over 13 kohm of res_high_po) with a start-up, 20 uA at tt. A pfet W=2 L=1 on pb gives 10 uA (Iu), rising to 11.5 uA at 105 C and falling to 7.3 uA at -40 C, so I times mu_p stays roughly constant.

In replica_bias a steering pair (W=6 L=0.5) compares vctl with vdd/2 and steers 4.5 Iu into a target diode that also carries a fixed 1 Iu, so the replica current spans 1 to 5.5 Iu. A quarter-size replica stage mirrors that current through its loads, and its output is vbn itself, which drives its own tail. Every line tail then carries four times the replica current. We dropped the separate OTA because its inputs, at vdd minus a pfet Vsg, have no headroom at slow and cold. line_en low pulls vbn to vss and cuts the mirror current.

## Usable vctl window

vctl_monitor sets its trips from a res_high_po divider: V_HI = 0.58 vdd (vctl_high asserted above it) and V_LO = 0.37 vdd (vctl_low asserted below it). A comparator offset of 20 mV is allowed at each end, so every range figure is taken from V_LO + 20 mV to V_HI - 20 mV, which is 0.686 to 1.024 V at 1.8 V. These three numbers live at the top of the control section in the line testbench.

## Results

Schematic with junction areas, tap loads of two W=2 and one W=1 gate and 5 fF per side.

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| ref_min_mhz | 278.9 | 192.8 | 418.9 | 219.9 |
| ref_max_mhz | 1065 | 822.7 | 1484.5 | 953.2 |
| band_overlap_pct | 13.7 | 34.1 | 8.0 (misses 10) | 26.1 |
| band 0 ps | 470 to 729 | 608 to 1034 | 337 to 480 | 525 to 893 |
| band 1 ps | 630 to 964 | 771 to 1370 | 439 to 630 | 708 to 1239 |
| band 2 ps | 848 to 1346 | 1021 to 1956 | 583 to 880 | 951 to 1726 |
| band 3 ps | 1140 to 1793 | 1437 to 2594 | 766 to 1194 | 1317 to 2274 |
| band at 804 ps | 1 | 0 | 2 | 0 |
| vctl at 804 ps (V) | 0.795 | 0.808 | 0.786 | 0.725 |
| k_dl_ns_per_v | -1.56 | -1.54 | -1.40 | -1.61 |
| line current at 804 ps (mA) | 0.60 | 0.68 | 0.60 | 0.31 |
| bias core and replica current (mA) | 0.115 | 0.110 | 0.124 | 0.071 |
| tap common mode at 804 ps (V) | 0.87 | 0.82 | 0.93 | 0.67 |
| tap differential swing at 804 ps (V pp) | 0.12 | 0.24 | 0.10 | 0.05 |
| least tap swing in the window (V pp) | 0.10 | 0.14 | 0.09 | 0.04 |
| tail_margin_mv (least in the window) | 87.7 | -5.1 | 195.3 | 71.5 |

Commands, from the project root:

    signoff sim signoff/kaytap.toml line --corner tt
    signoff sim signoff/kaytap.toml line --corner ss
    signoff sim signoff/kaytap.toml line --corner ff
    signoff sim signoff/kaytap.toml line --corner ss --at temp=-40

Each point of the sweep runs with a period of twice the previous point's delay, slow end last. The delay at a point therefore comes from a period slightly shorter than at lock, and it reads a few percent short. The delay-against-vctl curve of each band is printed as `curve band B vctl V delay_ps D` lines in the run log.

## Temperature

With band 1 and vctl fixed at 0.795 V (the typical 622 MHz point) and a 1.608 ns period, line_temp gives:

| temp | line_delay_ps |
|---|---|
| -40 C | 864.1 |
| 27 C | 886.7 |
| 105 C | 910.9 |

    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=-40
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=27
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=105

The drift is about 47 ps over -40 to 105 C, or about 30 mV of vctl at 1.56 ns/V. Note that line_temp reads 887 ps where the line sweep interpolates 804 ps at the same vctl. The sweep's shorter periods and its linear interpolation between 56 mV steps explain part of that gap, and it is still open.

## Known shortfalls

- At ff the least band overlap is 8.0%, below the 10% row.
- At ss (105 C) the tail is 5 mV into triode at the fast end of the window.
- The tap swing is small (0.04 to 0.24 V pp differential), well below the few hundred mV that the converters were promised, and the tap common mode falls to 0.67 V at slow and cold.
