# dcc: the loop on the line trim overshot on the line's own start at ss

With the dcc driving the last dummy stage's gate biases through matched followers, and the testbench holding the dcc for the sequencer's first 32 cycles, the figure at ss read -2.44, -2.22 and -1.96 ps for the 48/52, 50/50 and 52/48 references, with settle_cycles of 45 to 48 (runs dcc3-b-ss, -tt and -ff on a working copy, tt and ff within 1.4 ps). Two causes add up.

The line itself is still settling when hold ends. With the dcc held for the whole run, tap 0 at ss 48/52 read +28 ps at cycle 30 and reached its settled +6 ps only near cycle 50. The loop integrated that tail, overshot to -3.6 ps and recovered with a time constant of about 25 cycles, because its gain at ss is about a third of that at ff and the ff loop rings if it is raised (stage bias network of about 8 ns, the two-pole filter and the OTA's long mirrors).

The closed loop also settles 1.4 ps (ff) to 2.0 ps (ss) short of T/2, mostly because the filtered mean of the limiter output misses its crossing duty by about 1.1 ps. A 300-cycle run at ss 48/52 settled at -0.5 ps with no creep, so the line trim does hold.

Not fixed yet. A loop gain that does not go as 1/T (a degenerated OTA with a cascoded output, to keep its offset low), a dummy-stage bias network with less lag and a compensation of the limiter's mean offset are the next steps. The working copy is not committed.
