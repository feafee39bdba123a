# dcc: integrator rang at ss

With 1 pF on trim the dcc settled at tt and ff but rang at ss: in the dcc bench with a 48/52 reference tap 0's duty error swung between -29 and +56 ps and still moved by 20 ps a cycle window at 80 cycles, with a period of about 45 cycles. A 10 kohm resistor in series with the capacitor, meant to put a zero near the crossover, made it worse (swings of plus and minus 60 ps, a period of about 25 cycles), because its proportional path raised the crossover into the lag of the filter and the nfet mirrors. The resistor is gone, trim has 1.5 pF, and the second filter section is 25 kohm instead of 50 kohm, which leaves an overshoot of about 30% at ss that has decayed to 1 to 3 ps by cycle 60.
