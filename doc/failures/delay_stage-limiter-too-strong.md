# delay_stage: swing limiter killed the gain

With the limiter at W=1 L=0.15 and its gate at vdd, the limiter's channel resistance was a few kilohms in parallel with each diode load. The stage gain fell below one and the differential swing along the line decayed to 10 to 60 mV.

The limiter is now W=0.42 L=0.5. It still clamps large swings, because its gate drive grows as one output falls, but it leaves the small-signal gain near the diode-load value.
