# dcc: the loop on the line trim overshot on the line's own start at ss

With the dcc driving the last dummy stage's gate biases through matched followers, and the testbench holding the dcc for the sequencer's first 32 cycles, the figure at ss read -2.44, -2.22 and -1.96 ps for the 48/52, 50/50 and 52/48 references, with settle_cycles of 45 to 48 (runs dcc3-b-ss, -tt and -ff, with a divider in every stage and a 4.5 kohm zero, tt and ff within 1.4 ps). Two causes add up.

The line itself is still settling when hold ends. With the dcc held for the whole run, tap 0 at ss 48/52 read +28 ps at cycle 30 and reached its settled +6 ps only near cycle 50. The loop integrated that tail, overshot to -3.6 ps and recovered with a time constant of about 25 cycles, because its gain at ss is about a third of that at ff and the ff loop rings if it is raised (stage bias network of about 8 ns, the two-pole filter and the OTA's long mirrors).

The closed loop also settles 1.4 ps (ff) to 2.0 ps (ss) short of T/2, mostly because the filtered mean of the limiter output misses its crossing duty by about 1.1 ps. A 300-cycle run at ss 48/52 settled at -0.5 ps with no creep, so the line trim does hold.

Fix: the zero resistor of the integrator went from 4.5 to 9 kohm, which doubles the proportional path and leaves the integral gain as it was. The loop then answers the start tail at once and stores less of it. On the committed design (shared gate-bias divider, `signoff sim signoff/kaytap.toml dcc --corner X -j 1`, runs duty-dcc1 with 4.5 kohm and duty-dcc2 with 9 kohm) ss went from -2.29, -2.08 and -1.81 ps to -1.01, -1.24 and -1.44 ps, with the integrator moving by at most 0.03 mV over the last 20 cycles, and tt and ff stay within 1.3 ps. A smaller integrator capacitor made the overshoot deeper (design runs at ss 48/52, reference-path document, "Zero resistor and integrator"). The loop's own settled error of about -0.7 ps at ss and -1.3 ps at ff for 52/48 is still there. A loop gain that does not go as 1/T and a compensation of the limiter's mean offset remain the next steps.
