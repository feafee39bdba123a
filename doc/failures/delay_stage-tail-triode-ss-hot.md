# delay_stage: tail in triode at ss, 105 C

The full-switching stage first had a W=30 L=0.5 tail and its gates biased at 0.55 vdd. At ss, 105 C and 1.71 V the tail was 46 mV into triode at the fast end of the window (300 uA), because the wide pair's Vgs at full current left the tail only about 0.2 V.

The tail is now W=48 (the replica tail W=9.6 keeps the ratio of five) and the gate bias is 0.58 vdd. The margin there is back above zero, and the higher bias costs the taps some common-mode room at the fast end, where the pair touches triode at the swing peaks.
