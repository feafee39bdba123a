# Noise bench: kicks into the line ring the held path for tens of periods

The second try read the impulse sensitivities against a reference run at the same steps, at ss on the schematic. Run kicks-ss (`python3 -m kaytap.noisebench --kicks`) held the path at the lock pass's vctl (0.767 V, band 0), let it settle for 20 periods and put 34 triangular kicks of 0.05 to 1 fC into one node of each kind over 98 periods, one to three periods apart, at 10 ps steps. It took 1334 s of CPU, of which the lock pass took 170 s, the sources run with the kicks' densities 326 s and the reference and kicked transients, in one ngspice session, 839 s. Run kicks-ss-downstream then kicked only the interpolator, buffer and converter nodes (41 kicks over 64 periods, 588 s) at the same vctl.

The subtraction works. Both runs took the same 17336 steps up to the first kick, and the edges of quiet readings moved by 0.018 ps rms (0.049 ps at most) at ref_c while the line stage was kicked, and by 0.024 ps rms (0.067 ps at most) at ref_c and fb_c in the second run, against 1 to 10 ps at the kicked readings. The interpolator read alike at 0.15 and 0.3 fC (1.001) and the buffer's first pair nearly so at 0.05 and 0.1 fC (0.963).

The line is the failure. Every kick into a line stage, a dummy stage or a gate node rings the held path for 20 periods and more. After the three dummy-stage kicks, which moved the next edge by 2 to 4.5 ps, clk_sample0 moved by 1.7, 1.5, 1.2, 0.8, 0.5 and 0.25 ps over the next six periods and was still 0.24 ps off ten periods later, although none of the kicks in those periods reaches it. fb_c moved by up to 1 ps. Slots of three edges with a geometric continuation neither count that ring in a kick's sensitivity nor keep it off the next kick's edges. The interpolator read 0.48 of its stationary figure in kicks-ss, with the ring under its edges and a narrower window, and 0.98 in the clean run. The line stage's check of linearity read 1.11. The ratios that kicks-ss gives the line stages (1.01), the dummy stages (0.93), the gate resistors (1.37) and the interpolator's gates (1.42) are not measurements. The converter's window ended 150 ps after its first stage's differential crossing and missed its peak. Its sensitivity still rose at the last kick (13.6 ps/fC), because its later inverters trip well after that crossing.

A kick before tap 2's rising crossing moved clk_sample1 by 4.4 ps per 0.5 fC but fb_c by less than 1 ps over the next edges, since fb_c rises with tap 4's falling edge. The node table's full correlation between an output and the PFD for a line stage's white noise does not hold, which matters little for white noise spread up to 311 MHz.

From the clean run, as an estimate from device noise and the schematic, the kicks give 0.98 of the stationary white edge error for the interpolator, 0.74 for the buffer's first pair, 0.82 for its second pair and 0.91 for its mirror amplifier. With those and the other kinds at their stationary figures, clk_sample1 reads 2.41 ps against 2.58 ps (runs kicks-ss and kicks-ss-downstream), still above the row's 2 ps.

Fix, not yet made: read the line kinds in slots that wait out the ring, 30 to 40 periods each, which allows a few kicks of one kind per run within the 30 minutes, or read the ring as the slow part of each kick's sensitivity over 40 edges. The bench's kick kinds now put the interpolator, buffer and converter nodes first and place the converter's window up to 520 ps after its crossing, which has not been run.
