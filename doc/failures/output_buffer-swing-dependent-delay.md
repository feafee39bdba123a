# Output buffer delay followed its input swing

The first buffer shifted the interpolator output down through a pair with diode loads (gain near 1) and went straight into two mirror amplifiers. The mirror amplifier's single-ended output rests at the pfet diode voltage rather than at the inverter's threshold, and it slews toward the threshold on a current set by the input overdrive. Its delay therefore followed the slope of the input crossing. Driven alone from an interpolator-like source (edges into 4 kohm and 95 fF), 24% less input swing added 33.2 ps at tt, 44.1 ps at ss and 20.7 ps at ff, and moving the input common mode by 0.1 V moved the edge by 19 to 55 ps. In the loop this turned the smaller swing of taps 2 and 3 into about 26 ps of skew between the sampling clocks.

Two resistor-loaded pairs now sit ahead of the mirror amplifiers. The first is narrow (W=1), so it stays linear over the whole interpolator swing, and a linear stage moves a zero crossing by nothing when its input is scaled. The second limits and is made fast (120 uA into 6 kohm) because the swing dependence of a chain collects in the stage that limits. Its drains are cascoded: without the cascodes its limited drains kicked back through Cgd onto the first stage's output, which alone cost 3.7 ps. Wider second-stage pairs or more current in the mirror amplifiers only moved the dependence from one stage to the next.
