# dcc: the first chopper left its own halves unequal

The chopper swapped tap0p and tap0n at the first limiter's gates and swapped them back between the third stage and the filter, so the three limiters and the third stage's loads were inside the chop. The OTA was chopped on its own: its gates swapped between fp and fn, and the two output units (the nfet copy and pfet mirror device on each side) swapped between the mirror diode and the output. Every tap's input stage carried the same four transmission gates (nfet W=0.42, pfet W=0.84) in front of a W=4 pair, crossed on tap 0 and straight on taps 1 to 4, so the taps saw the same switches toggling. The clock came from a dummy tap's unchopped input stage through two pfet-pair converters and a divide-by-3 of TSPC flops that toggled on both clock edges, so each half lasted 1.5 reference periods. That was chosen because with a swap every period both swaps fall at the same phase of tap 0, and a demodulator that switches a time d away from the swapped edge's arrival leaves about d of duty error. With swaps alternately in tap 0's high and low halves the two errors are opposite and cancel.

At tt with the 50/50 reference (edited copies of the dcc testbench, schematic, no mismatch):

| Try | Clock source | Chop halves (ps) | Tap swap after tap 0's rising crossing | Tap 0 | CPU |
|---|---|---|---|---|---|
| first (run dcc-new1-tt, 80 cycles) | tap 4 | 2204 and 2619 | 170 ps | -3.35 ps, not settled (settle_cycles 79) | 303 s |
| second, tap 1 and buffered flop outputs (run dcc-probe2-tt, 60 cycles) | tap 1 | 2287 and 2536 | about 440 ps | -38.1 ps | 442 s |

The unchopped dcc takes about 41 s for one reference of 80 cycles. The dcc drew 0.28 to 0.29 mA against 0.176 mA.

Cause: the chop's halves differed by 250 to 415 ps, 5 to 9% of its 3T period. A chop whose mean is not zero leaves that share of the offset at DC, which is 2 to 4 ps for the 40 ps samples. The halves are set by a dummy tap's own duty, which nothing trims (tap 4 read 617 and 948 ps high and low in cycles 16 to 36, run dcc-probe1-tt), and by the dynamic flops, whose outputs read 1417 to 1596 ps high where a whole period is 1608 ps. We did not find why the flops' high times were short, nor why the second try settled 38 ps off. The swap on tap 0 of the first try also fell within 170 ps of tap 0's crossing, well inside the first stage's linear range. No mismatch sample of either try was run.

Fix, not yet built: both chop edges must come from edges whose spacing is exact, so from rising edges alone (a divide-by-2 of one tap's own rising crossings, swapping every period) with static flops. The demodulator's timing error must then be held to well under 1 ps, for example with a clock through a replica of the limiter chain, or the filter must be held during a window around the swapped edge. The test is the dcc testbench at tt with 8 fixed-seed samples, where every sample must be within 1.5 ps, after the nominal error at tt, ss and ff.
