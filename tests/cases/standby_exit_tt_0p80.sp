* start point of the standby-exit loop deck at tt and 105 C, pfd_en at 0.80 T
* vctl is the tt lock point of the loop bench at 105 C (0.85506 V, mean of the last 20
* of 218 cycles, run lock105long-tt) less the held droop over 1 ms at 105 C (3.25 mV, hold bench)
.param start_band1=0 start_band0=1 start_vctl=0.85181 exit_phase=0.80
