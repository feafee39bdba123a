# logic bench: a lock at band 1's slow end does not hold from 105 to -40 C

On the generated tt, ss and ff parameter sets the case temperature_ramp (hot to cold) loses lock at every corner. The case locks at 105 C in band 1 with vctl 5 mV above the search's low trip, then ramps to -40 C. vctl reaches the outer low trip near 75 C at tt, 66 C at ss and 82 C at ff, and the sequencer leaves lock and searches again from band 1, which is what the RTL is meant to do on a trip in track. The ramp from cold to hot holds at every corner.

The cause is the line's gain at the slow end of band 1, not the logic. Below about 0.41 vdd the replica's steering pair, centred on vdd/2, has nearly stopped steering, so the tails stay close to the 2 Iu floor and the delay barely follows vctl. The record runs on the present line (model-rec5-tt, -ss, -ff, schematic) read band 1 at 622 MHz with these gains:

| Corner | 0.36 to 0.385 vdd (ns/V) | 0.385 to 0.41 vdd (ns/V) | Same at 450 MHz (ns/V) |
|---|---|---|---|
| tt | 0.15 | 0.37 | 0.25, 0.58 |
| ss | 0.29 | 0.51 | 0.41, 0.72 |
| ff | 0.10 | 0.25 | 0.14, 0.46 |

At the lock point the band gains about 1 ns/V. The outer low trip lies near 0.365 vdd and the search's low trip about 39 mV above it, so a lock 5 mV above the search trip sits in the flat part. On the sets (band 1 scaled through the line bench's window ends) it holds 8.7 ps at tt, 13.7 ps at ss and 5.9 ps at ff before the outer trip, at the ramp's 460, 395 and 503 MHz. The line is 1.4% faster at -40 C than at 105 C at a fixed vctl (Delay line, Temperature), which is 15.2, 17.6 and 13.8 ps at those periods, so vctl runs out of the window. In the other direction the line slows as it warms and vctl moves away from the trip.

The sets take band 1's shape from its readings at 622 MHz, while the ramp runs at 400 to 500 MHz, where the slow end is about 1.5 times steeper. Sets whose band 1 took a period slope for each level from its 622 and 450 MHz readings (not kept, as they put band 1's middle 90 ps fast at ff) moved the trip to near 58 C at tt, 18 C at ss and 75 C at ff. The ramp misses with either shape.

No small change to the RTL keeps this lock, because the logic sees only the trips and cannot tell where the line loses its gain. The fix belongs in the monitor or the line's bias. With the search's low trip raised by 50 mV on each set (model only, the RTL and its trips unchanged) every one of the 69 cases passed, and the hot-to-cold ramps kept vctl 65, 62 and 67 mV above the outer trip at tt, ss and ff. With 35 mV ff still lost lock near 33 C, and with 20 mV tt near 33 C and ff near 60 C. In the monitor that is a low-side search reserve of about 90 mV instead of 39 mV, by moving resistance from the window's middle (xrd4) into the low reserve (xrd5), with the high side left as it is. Because the band is flat there, this costs each band only some 20 to 40 ps of its slow end, which has still to be checked against the overlap row of the line bench. The other way is a steering pair that keeps steering down to the low trip (a wider range, by degeneration or a lower reference). Until one of them is built the three cases stay in the bench's list of known misses.
