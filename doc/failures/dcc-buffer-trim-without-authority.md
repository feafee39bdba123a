# dcc: the buffer trim reaches tap 0 only for a while through the real line

The dcc testbench used to build the line front from two dummy stages and a bank, and on that front the buffer's trim moved tap 0 by about 120 ps and held it. The real line has three dummy stages with tap-like RC loads, and each AC-coupled stage pulls its output back toward its own duty over some tens of cycles. With the real delay_line in the testbench and trim held by a source for 200 cycles (ss, 50/50 reference), tap 0 settled at -6.3, +1.0 and +4.7 ps for 0.7, 0.9 and 1.2 V of trim, while the buffer's own output went from about +140 to -70 ps. A trim step still moves tap 0 strongly and in the expected direction for some cycles, but the settled slope is small and of the opposite sign.

With the previous dcc, sized for the two-stage front, the loop rang on that fast path: at ss tap 0 swung between -323 and +199 ps and read +14.0 ps at 48/52 after 80 cycles, with trim still moving by 30 mV every 20 cycles. The output mirrors now carry an eighth of the pair current (2 pF behind 4.5 kohm), the loop no longer rings, and the 80-cycle figures are within 2.5 ps at all corners, but the DC loop keeps its wrong sign and trim creeps by up to 1 mV every 20 cycles. Fix: the dcc now trims the gate biases of the last dummy stage, whose effect on tap 0 has a DC slope of the right sign, and the buffer's trim sits at half vdd (reference-path document, "Line trim").
