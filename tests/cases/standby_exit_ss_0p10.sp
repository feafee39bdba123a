* start point of the standby-exit loop deck at ss and 105 C, pfd_en at 0.10 T
* vctl is the ss lock point of the loop bench at 105 C (0.77646 V, mean of the last 20
* cycles of run lock105-ss) less the held droop over 1 ms at 105 C (2.95 mV, hold bench)
.param start_band1=0 start_band0=0 start_vctl=0.77351 exit_phase=0.10
