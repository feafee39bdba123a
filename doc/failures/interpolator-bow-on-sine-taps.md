# Interpolator steps grow with code on sine-like taps

Driven alone from sine taps 45 degrees apart at tt, the interpolator's crossing steps grow from about 6 to 17 ps over the 16 codes, even with equal tap amplitudes at the source (DNL 0.51 LSB at the crossing). The buffer adds less than 5 ps of code-dependent delay, so the bow is the cell's. Halving the tail current with W=8 input pairs and 8 kohm loads, so that the pairs switch more fully, left the bow as it was (8.2 to 18.1 ps). It was not kept, and the cause is still open.
