# loop bench: the line's duty rings after pfd_en rises at 20 ps steps

At ff with 20 ps steps, the closed run's rising and falling delays (tap 0 to tap 4) swung against each other by -66 to +40 ps over the 36 cycles after pfd_en rose, and the error jumped by up to 29 ps from one cycle to the next while vctl moved steadily by about 2 mV a cycle, about 2 ps of line delay (run loopcpu-A-ff, cycles 44 to 79 of loop_cycles.csv). The loop came to rest with a static phase error of 4.1 ps.

The same deck from the same start point with the step halved to 10 ps (run loopcpu-B-ff) gave a smooth swing of -15 to +5 ps over those cycles, no jump of the error above 4 ps, and a rest 4.3 mV higher in vctl with a static phase error of 0.8 ps. The ring was therefore numerical. A 20 ps step leaves a few ps of error on the crossings of the line's slow, small-swing edges, and the stages' input coupling carries it from cycle to cycle, as the 32 ps step did before (failure note on the tt loop's wander). The ring of the line's start from rest in the open-loop cycles (the duty swings by about 200 ps around cycle 23) is nearly the same at both steps (-195 and -201 ps), so it is the line's own.

Fix: the closed loop's decks (the loop, arming and standby testbenches) step at most T/160, 10 ps at 622 MHz. The closed run of 170 cycles took 894 s of CPU at 10 ps against 951 s at 20 ps, with 1.7 times as many time points. The model's line run and the start search keep T/80 (20 ps), because at 10 ps the model's fit at ff took 472 s against 284 s (runs loopcpu-C-ff and loopcpu-A-ff). Its line readings were steadier at 10 ps (spread over the read cycles 0.3 to 0.5 ps against 0.9 to 14.5 ps at the three levels of band 1), and the fit moved little (K_DL -1.035 against -1.031 ns/V, bandwidth 5.98 against 5.95 MHz).
