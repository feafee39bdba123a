* start point of the standby-exit loop deck at tt, pfd_en at 0.10 T
* vctl is the tt lock point of the loop bench (0.8639 V, run me-loop3-tt) less
* the held droop over 1 ms at 105 C (3.27 mV, run pump3-hold-tt)
.param start_band1=0 start_band0=1 start_vctl=0.86061 exit_phase=0.10
