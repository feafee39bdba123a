# Interpolator steps grow with code on sine-like taps

Driven alone from sine taps 45 degrees apart at tt, the interpolator's crossing steps grew from about 6 to 17 ps over the 16 codes, even with equal tap amplitudes at the source (DNL 0.51 LSB at the crossing). The buffer adds less than 5 ps of code-dependent delay, so the bow is the cell's. Halving the tail current with W=8 input pairs and 8 kohm loads, so that the pairs switch more fully, left the bow as it was (8.2 to 18.1 ps), and it was not kept.

The cause was that the cell did not superpose its two taps. The unit cascodes at L=0.15 let the split between output and dump follow the output voltage, and the code levels, held only by minimum inverters, bounced with the charge that the units' gates couple from their jumping sources. Longer units and MIM on the code levels brought the same kind of deck to 0.14 LSB (interpolator-cascode-split).
