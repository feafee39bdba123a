# dcc: loop rang at ff with high resistors and capacitors

At the ff_rc_high crossing (ff, 1.89 V, -40 C, high resistors and capacitors) the dcc testbench read -3.38, -3.73 and -3.51 ps for the 48/52, 50/50 and 52/48 references, against 3 ps, with the integrator still moving by up to 1.8 mV over the last 20 cycles (run cross-dcc-ff_rc_high, schematic).

We split the 50/50 figure with two 200-cycle copies of that run's deck that print every cycle, one as run and one with hold kept high after the operating point (runs cross-design-ffrch-050 and -held, 203 and 171 s of CPU). Over cycles 59 to 78:

| Part | ps |
|---|---|
| line alone, settled (held run, cycles 179 to 198) | +5.46 |
| line alone, rest of its start tail | +0.48 |
| dcc correction | -9.68 |
| closed loop | -3.73 (the testbench's figure) |

After the release at cycle 32 tap 0 swung to -31.8 ps at cycle 40, +20.4 ps at cycle 56, then about -11.7 and +5.2 ps, a ring of about 31 cycles that loses only about 40% of its swing every half period. The window fell on its third half swing. The loop settles at -0.31 ps (cycles 179 to 198), so the line trim still holds there and the miss is the ring.

Copies of the same deck (50/50, 120 cycles) with only the integrator's zero resistor or the filter changed:

| dcc | mean, cycles 59 to 78 | swings after the release | mean, cycles 99 to 118 |
|---|---|---|---|
| 9 kohm (previous) | -3.73 | -31.8, +20.4 | -1.32 |
| 11.3 kohm | -6.15 | -36.7, +23.3 | -0.25 |
| 13.5 kohm | -6.98 | -43.8, +27.6 | +0.93 |
| 9 kohm, second filter resistors 12.5 kohm | -3.57 | -30.9, +19.0 | -1.11 |
| 6.8 kohm | -0.12 | -29.2, +11.7 | -1.04 |
| 5.6 kohm | +1.52 | -29.0, +10.0 | -0.58 |

The proportional path is too strong for the loop's lag at this crossing. A larger resistor deepened the ring and a smaller one damped it, while the filter changed little. The cost is at ss, where a weaker proportional path sheds the line's start tail more slowly. With the 48/52 reference (100 cycles, design runs of the ss deck) 9 kohm read -0.74 ps, 6.8 kohm -1.17 ps and 5.6 kohm -1.41 ps over cycles 59 to 78.

Fix tried and not kept: with the zero resistor at 6.8 kohm the dcc testbench read at most 0.77 ps at ff_rc_high, at most 2.29 ps over the six crossings (ss_rc_low) and at most 0.63, 1.17 and 1.33 ps at tt, ss and ff (runs cross-mend-dcc-NAME on a copy of the project with that change). The loop still rang at ff_rc_high, with swings of +11 and -7 ps between cycles 55 and 80, and the window's mean was small partly because it caught a zero crossing of the ring. The pi testbench, which runs the dcc on the line, then lost its figure at ss (run cross-mend-pi-ss): its lock passes read 817.0 ps in band 0 and 791.0 ps in band 1 after 48 periods, both outside their 10 ps window, and no band was taken. So the resistor stays at 9 kohm, and the row is open at ff_rc_high. A fix must damp the ring at ff_rc_high without slowing ss, for example a loop gain that does not rise with the trim's slope, and the pi testbench's lock passes need more settling before they can judge it.

The testbench biases pb from an ideal 10 uA, where in the top level the bias core's current falls with high resistors, so the loop's gain at this crossing is probably lower in the top level than in the testbench.

With the pfet_01v8 followers and the re-sized line (commit 9604bdd, 9 kohm) the dcc testbench reads -1.45, -1.98 and -2.16 ps at ff_rc_high, so the row is met there (run cross-dcc-ff_rc_high). The loop still rings, but less: a 200-cycle copy at 50/50 (run cross-design-dcc-ffrch-200) swings to -23.8 ps at cycle 39 and +7.7 ps at cycle 55 and settles at -0.81 ps, and -1.2 ps of the window's -1.98 ps is the ring's tail.
