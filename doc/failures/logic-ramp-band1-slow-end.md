# logic bench: a lock at band 1's slow end does not hold from 105 to -40 C

On the generated tt, ss and ff parameter sets the case temperature_ramp (hot to cold) loses lock at every corner. The case locks at 105 C in band 1 with vctl 5 mV above the search's low trip, then ramps to -40 C. vctl reaches the outer low trip near 75 C at tt, 66 C at ss and 82 C at ff, and the sequencer leaves lock and searches again from band 1, which is what the RTL is meant to do on a trip in track. The ramp from cold to hot holds at every corner.

The cause is the line's gain at the slow end of band 1, not the logic. Below about 0.41 vdd the replica's steering pair, centred on vdd/2, has nearly stopped steering, so the tails stay close to the 2 Iu floor and the delay barely follows vctl. The record runs (model-rec5-tt, -ss, -ff, schematic, on the line of commit 1fc0d18) read band 1 at 622 MHz with these gains:

| Corner | 0.36 to 0.385 vdd (ns/V) | 0.385 to 0.41 vdd (ns/V) | Same at 450 MHz (ns/V) |
|---|---|---|---|
| tt | 0.15 | 0.37 | 0.25, 0.58 |
| ss | 0.29 | 0.51 | 0.41, 0.72 |
| ff | 0.10 | 0.25 | 0.14, 0.46 |

At the lock point the band gains about 1 ns/V. The outer low trip lies near 0.365 vdd and the search's low trip about 39 mV above it, so a lock 5 mV above the search trip sits in the flat part. On the sets (band 1 scaled through the line bench's window ends) it holds 8.7 ps at tt, 13.7 ps at ss and 5.9 ps at ff before the outer trip, at the ramp's 460, 395 and 503 MHz. The line is 1.4% faster at -40 C than at 105 C at a fixed vctl (Delay line, Temperature), which is 15.2, 17.6 and 13.8 ps at those periods, so vctl runs out of the window. In the other direction the line slows as it warms and vctl moves away from the trip.

The sets take band 1's shape from its readings at 622 MHz, while the ramp runs at 400 to 500 MHz, where the slow end is about 1.5 times steeper. Sets whose band 1 took a period slope for each level from its 622 and 450 MHz readings (not kept, as they put band 1's middle 90 ps fast at ff) moved the trip to near 58 C at tt, 18 C at ss and 75 C at ff. The ramp misses with either shape.

No small change to the RTL keeps this lock, because the logic sees only the trips and cannot tell where the line loses its gain. With the search's low trip raised by 50 mV on each set (model only) every one of the 69 cases passed. With 35 mV ff still lost lock near 33 C, and with 20 mV tt near 33 C and ff near 60 C.

The fix is in the monitor. Resistance moved from the middle of its divider (xrd4, 67.38 to 56.44 um) into the low search reserve (xrd5, 7.66 to 18.6 um), so the outer trips and the high search trip stay where they were and the low search trip sits about 90 mV above the outer one instead of 39 mV. The model bench's monitor deck on the present monitor (runs trip-mon-tt, -ss and -ff, schematic) reads the low search trip at 0.744, 0.704 and 0.784 V against 0.695, 0.657 and 0.731 V before, and the other three trips within 0.1 mV of before. On the sets written with those trips every case passes, the three ramps included (run trip-logic2). The hot-to-cold ramp now locks at 478.5, 410.1 and 525.2 MHz and its lowest vctl is 63, 57 and 76 mV above the outer trip at tt, ss and ff. The cost is band overlap between the inner trips, which falls by 4 to 5 points to 18.8, 10.6 and 30.3% at its least (sets, band 1 against band 2 at ss). The line bench's rows read the window inside the outer trips and do not move. The other way, a steering pair that keeps steering down to the low trip, was not tried.
