# replica_bias: a 2.5 Iu floor closed the gap between band 0 and band 1 at ss

To move the 622 MHz point out of band 0 at tt and ff, the fixed share was first raised from 1.5 to 2.5 Iu with the steered share cut to 5 Iu. Band 0's slowest delay fell from 869 to 702 ps at tt, but at ss it fell to 840 ps, against 830 ps for band 1's fastest delay, which leaves about 1% of overlap against the 10% row (design deck at ss, band ends read like the line testbench, two passes of ten periods).

The floor is now 2 Iu with a 5.25 Iu steered share, and the first bank segment went from 39 to 32 fF to pull band 1's fast end down. The signoff run at ss then gives band 0 580 to 937 ps and band 1 780 to 1286 ps.
