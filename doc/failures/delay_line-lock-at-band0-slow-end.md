# delay_line: 622 MHz point at the slow end of band 0

Once the dcc's input stage sat on every tap, the line was slower for the same current, and the band rule of the line testbench picked band 0 at every corner. At tt and ff the 622 MHz point then lay within 65 and 16 ps of band 0's slowest delay, where a tail carries about 90 uA. The tap swing fell from 0.378 to 0.312 V (tt) and from 0.359 to 0.285 V (ff) along the line, so tap_swing missed with 11.0 and 13.8% (signoff line testbench, schematic).

The cause is the tail current that a band's capacitance allows at 804 ps. The stage's output conductance must equal about omega C at 45 degrees, and the tap loads alone supply 0.21 mS of it, so in band 0 the stage may only add 0.17 mS and stays at 91 uA. There the cross-coupled pair cancels only 0.097 mS, the small-signal gain at 622 MHz is 1.20, and the full-switching swing is barely above the pair's linear input range, so the stage only limits softly and the swing drifts from stage to stage (Swing at the lock point in the line document).

The fix moves the point, not the stage. The replica's fixed share is now 2 Iu instead of 1.5 Iu, so band 0 stops at 775 ps (tt) and 734 ps (ff) and the search goes on to band 1, where 804 ps needs about 180 uA a tail at tt. The steered share is 5.25 Iu, so the top current stays near 7.5 Iu, and the first bank segment is 32 fF instead of 39 fF, so band 0 and band 1 still overlap by about 20% at ss.
