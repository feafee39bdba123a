* start point of the standby-exit loop deck at ff and 105 C, pfd_en at 0.45 T
* vctl is the ff lock point of the loop bench at 105 C (0.98986 V, mean of the last 20
* of 218 cycles, run lock105long-ff) less the held droop over 1 ms at 105 C (3.59 mV, hold bench)
.param start_band1=1 start_band0=0 start_vctl=0.98627 exit_phase=0.45
