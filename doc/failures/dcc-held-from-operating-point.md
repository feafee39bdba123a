# dcc: the loop testbench found no start point with the trim on the line

The first tt loop run with the line trim (`signoff sim signoff/kaytap.toml loop --corner tt -j 1`, run duty-loop-tt, 614 s of CPU) stopped before closing the loop with "no band reaches 804 ps and 854 ps between 0.686 V and 1.024 V".

The model deck held the dcc with hold tied high, from the operating point on. The integrator then has no DC path except the open switch, so only leakage sets its level. Tap 0 gave no whole cycle at any vctl level in bands 0 and 1, so the model had no curves (the deck does not record the integrator, so its level was not read). The start deck ran the dcc with hold low from time zero. Its integrator took the line's own start (tap 0 about 200 ps short of T/2 in cycles 6 to 8) and the vctl ramp as errors, and the delay curves it gave turned back (878 ps at 0.736 V, then 811 ps at 0.692 V in band 1) or jumped in bands 2 and 3. With the buffer trim both were harmless, because the dummy stages pulled the buffer's duty back.

Fix: the model and start decks hold the dcc from just after the operating point, with hold low for the operating point itself, so the integrator sits at the no-correction point of the static line. The loop deck drives hold the same way until pfd_en rises, as the sequencer holds the dcc for its first four clk_div cycles. With that the second run (duty-loop2-tt) found its start point.
