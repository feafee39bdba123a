# offset_servo: long input pair without headroom, and too slow for the testbench

The first servo sensed each tap through 50 kohm into a pfet pair of W=5 L=20 with a 1.5 pF integrator at about 0.2 uA. Its nominal taps testbench run at tt (run taps-servo-nom) read a spacing error of 10.9 ps with every tap shifted by +4.4 to +5.4 ps, and six mismatch samples (run taps-servo-mm6) read 21.6 to 57.4 ps.

Two causes were read from the runs. A pfet_01v8 of L=20 needs about 1.12 V of gate drive at 0.1 uA, so with its gates at the taps' 0.64 V its source sat at 1.77 V and the tail pfet was in triode, which left 1.4 uS of transconductance. The servo's bandwidth was then about 0.8 MHz, and the taps' means were still moving by several mV at the end of the 50-period run (3.9 to 4.8 mV at period 47 in the nominal run), because the line's start sends them to tens of mV in the first 20 periods.

The pair is now W=100 L=1 (the same 100 um2, source at about 1.53 V), the tail about 0.5 uA and the integrator 0.5 pF.
