# delay_line: stage delay spread at ff

The clean-clone CI run of the line testbench read stage_delay_spread_ps 3.01 at ff against a limit of 3 ps, with stage 1 2.5 ps slow and stage 2 3.0 ps fast. Design decks of the testbench's netlist at ff, band 1 and vctl 0.876 V split it into 0.3 ps of numerical noise and 2.71 ps in the line itself.

The noise came from the testbench's maximum step of 32 ps (T/50), at which the rising and falling delays of one stage differed by up to 1.7 ps. Every run at the 622 MHz period now steps at most 10 ps, which agrees with 5 ps within 0.04 ps.

The 2.71 ps did not come from the tap loads. Leaving out the interpolators, the converters or the dcc input stages moved all four stages alike, and stage 2 stayed about 2 ps faster than stage 3 each time. The taps' edges still sharpen from tap 0 (0.803 V/ns) to tap 2 (0.845 V/ns) at equal swing, so tap 0 carried the settled swing but not the settled edge, and the stages relaxed towards it unevenly. Removing the second dummy stage's 25 fF of MIM steepened tap 0's edge and brought the testbench's spread at ff to 2.06 ps, but tap 0 then swung about 3% above the mean and tap_swing_spread rose to 4.34% at ss. Half of the MIM (12.5 fF) was kept on the second dummy, which gives 2.45 ps at ff and 3.32% at ss.
