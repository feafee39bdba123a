# Interpolator steps grow with code on the real line

On bench taps with sharp edges the sweep gave a DNL of 0.05 LSB. On the real line at tt the steps grow steadily from about 9 ps at code 0 to 15 ps at code 15, which is a bow of 0.7 LSB of INL and 0.3 LSB of DNL. The cause is not settled yet. Tap 0, which comes from the dummy stage, swings 0.65 V pp against 0.33 V pp on tap 1, and with W=2 input pairs the late pair was not fully switched, so the early tap outweighed the late one (DNL 1.0 LSB). Wider pairs at a lower current (W=4, 100 uA a pair) and moving the sweep to taps 1 and 2 brought the DNL to 0.3 to 0.4 LSB. Timing every edge against the fixed-code interpolator in the same period, which removes the line's slow settling, left the bow as it was (steps of 7 to 15 ps at the typical 622 MHz point), so it is a property of the cell on slow taps and is still open.
