# logic bench: a lock at band 1's slow end does not hold from 105 to -40 C

On the generated tt, ss and ff parameter sets the case temperature_ramp (hot to cold) loses lock at every corner. The case locks at 105 C in band 1 with vctl 5 mV above the search's low trip, then ramps to -40 C. vctl reaches the outer low trip near 77 C at tt, 69 C at ss and 76 C at ff, the sequencer leaves lock and searches again from band 1, which is what the RTL is meant to do on a trip in track. The ramp from cold to hot holds at every corner.

The cause is the line's gain at the slow end of band 1, not the logic. Below about 0.74 V the replica's steering pair, centred on vdd/2, has nearly stopped steering, so the tails stay close to the 2 Iu floor and the delay barely follows vctl. The model runs read band 1 at 1.6 ns with 0.19 ns/V between 0.36 and 0.41 vdd at tt (0.30 at ss, 0.17 at ff), against about 1 ns/V at the 622 MHz point. The search's reserve is about 39 mV, so a lock 5 mV above the inner trip holds only 8 ps (tt), 13 ps (ss) and 8 ps (ff) of drift before the outer trip. The line is 1.4% faster at -40 C than at 105 C at a fixed vctl (Delay line, Temperature), about 15 ps at the ramp's 1.06 ns, so vctl runs out of the window. In the other direction the line slows as it warms and vctl moves away from the trip.

The earlier sets showed it only in part. Typed sets drew every band as a straight line between the line bench's window ends, which hid the flat end. The model's fixed drift points came from an earlier line that was 2.7% slower at -40 C than at 27 C, so the cold-to-hot ramp failed on them too, where the present line is within 0.3%.

No small change to the RTL keeps this lock, because the logic sees only the trips and cannot tell where the line loses its gain. The fix belongs in the line's bias or the monitor: a steering pair that keeps steering down to the low trip (a wider range, by degeneration or a lower reference), or search trips that sit where the line still has gain at every corner. Until then the three cases stay in the bench's list of known misses.
