# pi testbench read the line before it settled

On the present line the pi testbench read 2.68 LSB at tt, at the wrong point and mostly from the line's start-up. Its first pass held vctl at 0.855 V and read band 0 at period 6 (512 ps) and band 1 at period 10 (2254 ps), while the line's delay still moved between 460 and 4117 ps. It picked band 0, and its secant pass took two more unsettled points (654 and 597 ps) and sent vctl to 0.960 V, where the line settles at 586 ps with 1.04 V pp taps. The code pass then read code 0 at period 4 and code 1 at period 6, across a 104 ps drop of the line delay, which gave the 32 ps step. At ss the same pass measured no tap 4 edge, and the log of a negative delay stopped the run.

The testbench now locks the line with its own loop on vctl (a sign detector on taps 0, 2 and 4 into an ideal integrator, enabled after 16 periods), takes the first band that holds 804 ps inside the vctl clamp, and reads every code in the second period after it is set, 24 periods after the start.
