# loop bench: the closed run did not start where intended

At ff the operating point of the whole loop failed. Dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which drops the `.ic` on vctl. The CI run therefore started at vctl = 0, about 170 cycles from lock. The cause is the PFD. With pfd_en high its flops and the arming flop have no single DC state, and with the reference at rest nothing chooses one. A test at ff in band 2 with the `.ic` at 0.885 V showed all three methods failing with pfd_en high. With pfd_en low, which clears those flops, true gmin stepping converged and vctl held 0.885 V.

tt had its own fault, which the log did not show. Tap 4 gave no full edge for the first four cycles, because the line started from rest. The PFD saw only ref_c edges, so it pumped up, and vctl rose from 0.714 V to 0.840 V in five cycles. The error then read -164 ps rather than +50 ps.

The deck now holds pfd_en low for the first eight cycles and raises it at 0.45 of the ninth period, as the logic does after preset. The pump is idle then, so vctl stays at its start value while the line, the converters' coupling and the dcc settle open loop. The bench refuses a run whose log shows the transient operating point, whose vctl at time zero is more than 5 mV off the start value, or whose open-loop cycles before arming are not 25 to 75 ps slow.

With the start fixed, the tt run still began 120 to 136 ps slow rather than 50 ps. The open-loop search ramps vctl down once over 30 cycles, and at the slow end of a band the line takes about ten cycles to settle, so the delay it reads at each vctl lags the ramp and the chosen vctl is too low. A search that ramped down and back up in the same 30 cycles and took the mean of the two branches was worse. At twice the slope the lag grew to tens of cycles, the delay fell again as vctl kept falling (band 1 at tt read 809 ps at 0.73 V and 788 ps at 0.67 V), and no band qualified. That search was dropped. The start offset is now printed as initial_error_ps and logged where it lies outside 25 to 75 ps, and it stays open until the line settles faster at the slow end of a band.

Writing the reference parameters with twelve digits, to cure the 795 MHz end check, put the search deck's ramp corners within 1e-23 s of a reference edge, and every band stopped with "timestep too small" at the first corner. The parameters are written with six digits again, and the reader allows a hundredth of a period of rounding at the end instead.
