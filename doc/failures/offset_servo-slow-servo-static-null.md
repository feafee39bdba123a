# offset_servo: a slow servo leaves the dynamic offset

With the pair of W=100 L=1, a tail of about 0.23 uA and 2 pF, the servo's bandwidth was about 1 MHz and its slew 0.05 mV/ns, so the line's start could not move it far and the operating point's static null carried the correction. The nominal taps testbench at tt read a spacing error of 4.1 ps after 80 periods, with taps 1 to 4 all about 2 ps late, which is the amplifier's own systematic offset of -1.7 mV (run taps-s4-nom, and a DC sweep of the servo alone). Three mismatch samples read tap shifts of -7.3 to +17.8 ps, about 8 ps rms against 21 ps without a servo (run taps-s4-mm6).

The static null is therefore not the dynamic one. A stage whose input offset is cancelled at its balanced operating point still has a mean offset while it switches, because its mismatched loads and cross-coupled devices are not cancelled by an input voltage at large signal. A servo slow enough to ignore the start needs hundreds of periods to reach the dynamic null, while the taps testbench runs 64.

The line testbench at ss on this version (run line-s4-ss) read a stage delay spread of 17.3 ps, with stage 1 rising in 178.7 ps and falling in 211.2 ps, because its short runs end long before the servos settle.

The servo is not in the line. The fix that the runs point to is a servo that is held while the line starts and released after the start ring, like the dcc's trim, and that is fast enough to settle within the testbench, together with an amplifier whose two drains sit at the same voltage so that its systematic offset goes.
