# line testbench: ten-period runs too short with high resistors and capacitors

At the ff_rc_high crossing the line testbench stopped without a figure for any row (run cross-line-ff_rc_high, schematic, 1285 s of CPU). Its ten-period run at band 0's slow end (vctl 0.714 V) found no tap 4 crossing in periods 9 and 10, so the band's slow end was read as 10^12 ps, the search for the 622 MHz point stayed at the window's top edge, and its secant step divided by zero.

In a 30-period design run of that point (run cross-design-line-ffrch-b0) the line carries 0.53 mA, the taps swing from 0.147 V pp at tap 0 down to 0.090 V at tap 4, and tap 4's differential mean wanders by up to 0.13 V over the first 12 periods, so it misses its crossings in periods 2 to 6 and 9 to 13 and crosses every period from period 14 on. A copy of the testbench with that run 30 periods long (run cross-design-line-ffrch-b0long) read band 0's slow end as 966.5 ps, but its search failed the same way at vctl 0.833 V and the 1.608 ns period. With the search runs 40 periods long as well (run cross-design-line-ffrch-search40, 1124 s of CPU) the copy found the 622 MHz point in band 0 at vctl 0.868 V and printed every figure.

Fix: not made. The testbench's band-end and search runs need to last until tap 4 switches every period at this crossing, about 15 periods, or to read a point only once every tap crosses in the periods read. Either costs CPU at every corner, which the bench's budget has to allow.
