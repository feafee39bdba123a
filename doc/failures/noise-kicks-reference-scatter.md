# Noise bench: charge kicks read against neighbouring edges

The noise bench first read each kind of node's impulse sensitivity from one kicked transient (run noise2-tt, tt): the loop frozen at the lock pass's vctl, 40 periods to settle, then ten rounds of slots of three periods (five for the 3.2 ns gate nodes), a triangular kick of 0.1 to 1 fC in each slot, and each kick's effect read against the straight line through the reading's edge before the kick and the slot's last edge. The kinds whose readings do not move each other shared a slot (a stage output read at tap 4 beside an interpolator read at the 0-degree output, and so on).

It failed as a measurement. The kinds read on the CMOS clock outputs and on ref_c at 0.1 fC (the buffer's three nodes and the converter) gave sensitivities that changed sign from one kick phase to the next, -38 to +27 ps/fC for the buffer's first stage, so their reference edges scatter by a few ps: the line's coupling rings and the dcc still move the edges at 40 periods, and a straight line through two edges does not follow them. The gate nodes still moved their third edge by a third of the first (-5 against -16 ps/fC), so the fifth edge, taken as unmoved, was not. The stage output read -6.4 ps/fC at its peak and -2 to -3 ps/fC after its crossing, where it should fall to zero. Four of the seven kinds kicked in a window around their crossing read their largest sensitivity at or within 4 % of an end of the window.

Fix, not yet made: a second run at the same steps without kicks as the reference, 10 ps steps, charges large enough to stand above the scatter and checked for linearity at two sizes, a window placed from the reference run's own crossings, and slots long enough for the gate nodes' memory. Until then the bench reads each node's thermal noise voltage over its slope, which counts all of a node's noise bandwidth (doc Noise budget).
