# loop bench: lock read on a loop pinned at its range end

A tt run read locked = 1 with a steady error of about -30 ps while vctl fell by 2 mV every cycle, from 0.72 V to 0.12 V. The open-loop start search had run on a line whose files were being changed, and it chose band 0, whose slowest delay stayed short of 804 ps. The loop pumped vctl to the bottom, the line delay stopped moving, and the errors of the last 20 cycles looked flat.

locked now also requires vctl to move 2 mV or less over those cycles, and the bench prints vctl_drift_mv. The start search runs in the same bench run as the loop, on the same netlist.
