# line testbench: the trip sweep stalled at ff

The DC sweep of vctl that finds the monitor trips ran with the whole line powered. At ff and -40 C every point of the sweep needed gmin stepping, and the sweep had not finished after two minutes. The line supply is now set to zero for the sweep only (the next reset restores it), which brings the sweep down to a second or two.
