# delay_line: no 25 fF on either dummy stage

With the 25 fF of MIM removed from both dummy outputs, the stage delay spread on the line testbench's netlist at ff (band 1, vctl 0.876 V, 60 cycles, 10 ps steps) fell to 2.03 ps, no better than the 2.05 ps from removing it on the second dummy alone. Tap 0 then swung 4.3% above the mean of the taps, close to the 5% limit of tap_swing_spread, because the first dummy's lighter load carries through to tap 0.

Only the second dummy lost part of its 25 fF.
