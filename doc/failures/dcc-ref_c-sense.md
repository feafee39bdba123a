# dcc: ref_c does not carry tap 0's duty cycle

The first cut of the new dcc took ref_c, the CMOS output of tap 0's converter, through two minimum inverters and compared the filtered complementary copies. The converter's first inverter is self-biased through 13 kohm on an AC-coupled input, so it holds its own output duty near its threshold ratio rather than following the tap. In the dcc bench at tt ref_c was high 74 ps less than T/2 while tap 0 was 26 ps short, and ref_c's duty hardly moved with trim, so trim wandered from 0.90 V up to 1.29 V and back without settling. The dcc now limits tap 0 itself with a DC-coupled differential chain, which keeps the p-minus-n crossings, and every tap carries an equal copy of its input stage.
