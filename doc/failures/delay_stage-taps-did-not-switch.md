# delay_stage: the taps never switched fully

With a W=8 L=0.15 pair, W=4 L=0.15 diode loads and the limiter at W=0.42 L=0.5, the stage's DC gain was only 1.5 to 1.7. At lock every stage sits at 45 degrees of phase, so its gain at 622 MHz was near 1, and the chain behaved as a linear filter. The swing fell from 0.4 V pp at tap 0 to 0.06 to 0.12 V pp at tap 4.

The pair is now W=16 L=0.25 (near weak inversion, lower output conductance), the loads are W=3 L=0.2 and the limiter is W=0.42 L=4. The DC gain is 2.3 to 3.8 and the inner taps swing 0.46 V pp at 804 ps at tt. The larger swing costs delay, so the always-on load fell from 68 fF to 18 fF and the tail range rose to 75 to 300 uA.
