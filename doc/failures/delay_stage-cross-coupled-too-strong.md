# delay_stage: cross-coupled loads at half the diode width

With the cross-coupled pfets at W=1.5 L=0.2 beside the W=3 diode loads, the line at tt, band 0 and vctl 0.858 V (811 ps) held equal swings, but the high time of every tap kept wandering by 5 to 10 ps from cycle to cycle after 45 ns and never settled within the 80 ns run (plain ngspice on the design deck with the real tap loads). The stage then has so much regeneration that its next edge depends on the last few edges, which is the start of hysteresis.

The pair is now W=1.25 (0.42 of the diode), which settles cleanly. At W=1.0 the swing still fell by about 3% a stage at 622 MHz.
