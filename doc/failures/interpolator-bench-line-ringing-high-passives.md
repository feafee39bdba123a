# pi testbench read a ringing line with high resistors and capacitors

At the ff_rc_high crossing (ff, 1.89 V, -40 C, high resistors and capacitors) the pi testbench read dnl_lsb 4.26, with code 0 to 1 a step of 49 ps (4.3 LSB of 9.4 ps), codes 1 to 8 all within 8 ps of each other and code0_offset_ps -123.9 (run cross-pi-ff_rc_high, schematic, 530 s of CPU). The line's delay moved by 34.4 ps over the sweep, against 0.2 to 3.4 ps at the other crossings.

We reran the same deck with the sweep pass's waveforms written out (run cross-design-pi-ffrch, 480 s of CPU) and read every code's period. The taps were still ringing in duty when the sweep began at period 24. The numbers below are each tap's high time minus T/2 and the tap 2 to tap 3 spacing, in the periods where codes 0, 4, 8 and 15 were read:

| code | tap 2 | tap 3 | tap 4 | tap 3 minus tap 2 | A from tap 2 | B from tap 3 |
|---|---|---|---|---|---|---|
| 0 | -128 | -336 | -414 | 274 | 379 | 258 |
| 4 | -111 | -67 | +87 | 164 | 343 | 279 |
| 8 | +13 | +91 | +162 | 153 | 426 | 370 |
| 15 | +17 | -3 | -60 | 205 | 571 | 380 |

The interpolator's inputs are AC coupled, so a tap whose duty is off by a few hundred ps shifts the crossing its pair sees, and A and B see different taps. Reading every code against B in the same period does not cancel that. At this crossing the taps swing only 0.29 V pp in band 0 and the coupling networks' resistors and capacitors are at their high ends, so the line's start ring lasts well past the 24 periods the testbench allows.

A copy of the same deck with the bench loop held to period 78 and the sweep started at period 80 (run cross-design-pi-ffrch-late, 820 s of CPU) read dnl_lsb 0.185, inl_lsb 0.38, wrap_step_lsb 1.05, code0_offset_ps +5.3, a line delay of 802.8 ps with a spread of 0.75 ps and a tap spacing of 199.7 ps. So the 4.26 LSB is the testbench reading the line before it settled, and the cell meets the row at this crossing. The same deck with the dcc held from the operating point found no band that held 804 ps in its lock passes (band 0 read 759.7 ps and band 1 843.6 ps after 48 periods), so it gave no split.

tt_rc_high (tt, high resistors and capacitors) shows the same on a smaller scale: 0.707 LSB from steps of 1.71, 1.38 and 1.18 LSB over codes 0 to 3, while tap 4's high time still moved from -101 to +18 ps over codes 0 to 7 (runs cross-pi-tt_rc_high and cross-design-pi-ttrch). Swept from period 80 the same deck read 0.291 LSB (run cross-design-pi-ttrch-late). These tt_rc_high runs had a 6.8 kohm zero resistor in the dcc, which was tried and not kept.

The testbench's sweep start (period 24) is still too early at these crossings. It needs to start later, or to wait until the taps' duty has settled. Its lock passes have the same weakness: at tt_rc_high and tt_rc_low they left the first band that reaches 804 ps 14 and 12 ps away from it after 48 periods and went on to the next band (Crossings, Interpolator).

On the line after its re-size (commit 9604bdd) the testbench starts the line without a kick and keeps its loop running, and at ff_rc_high its lock passes took no band at all (run cross-pi-ff_rc_high). Longer copies of the passes (run cross-design-pi-ffrch-lock) show that tap 4 sits on one side for periods 4 to 8 after the start, with a differential mean of up to 0.46 V, and the bench's detector reads that as a line that is too fast and drives vctl to its 0.32 vdd clamp. There the taps swing 0.09 to 0.15 V pp and tap 4 misses most crossings. Band 0 recovers and first comes within 10 ps of 804 ps in period 42, one period after the pass reads it, and band 1 stays at the clamp. Swept from period 80 after a 120-period lock pass, the same deck read 0.171 LSB (run cross-design-pi-ffrch-late). The lock passes need either a longer run at this crossing or a detector that ignores a tap without crossings.
