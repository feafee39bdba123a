* start point of the standby-exit loop deck at ss and 105 C, pfd_en at 0.45 T
* vctl is the ss lock point of the loop bench at 105 C (0.77985 V, mean of the last 20
* of 218 cycles, run lock105long-ss) less the held droop over 1 ms at 105 C (2.95 mV, hold bench)
.param start_band1=0 start_band0=0 start_vctl=0.77690 exit_phase=0.45
