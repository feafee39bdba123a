# line: dummy stages lighter than the taps

The dummy stages that make tap 0 carried only their bank, while every tap carries a converter, two interpolator pairs and its wire. With two such dummies and the cross-coupled stage, tap 0 swung 0.58 V against 0.50 V at tap 4 (tt, band 0, vctl 0.858 V, 45 ns run), because the swing relaxes only slowly from a dummy's larger value to the loaded value.

The line now has three dummy stages, and the outputs of the first two carry a tap-like load (106 fF in series with 3.45 kohm, and 8 fF), which is what the converter and two interpolator pairs measured at 622 MHz in an AC run at tt. Tap 0 then swung 0.519 V against 0.504 to 0.517 V on taps 1 to 4.
