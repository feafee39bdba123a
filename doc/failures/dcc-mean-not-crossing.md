# dcc: the mean of tap 0 is not its crossing duty

The previous dcc low-passed tap0p and tap0n and nulled the difference of their means. Tap 0 is a slow, unlimited waveform whose rising and falling halves differ in shape, so a zero mean does not put the p-minus-n crossings at T/2. With tap 0's real loads in the dcc bench at tt, the crossing error followed the mean at 4.2 ps per mV and stood at +3.0 ps where the mean was zero (fit over 17 windows of 5 cycles with means from -9.3 to -6.8 mV, so the zero point is an extrapolation). On top of that, its 120 ns loop had not settled within the loop run, which left 5.6 mV of mean and about 20 ps of error on tap 0. The dcc now limits tap 0 before filtering, so the mean it nulls is that of a full-swing square wave and follows the crossings.
