# delay_line: stage delay spread at ff with high resistors and capacitors

At the ff_rc_high crossing (ff, 1.89 V, -40 C, high resistors and capacitors) the 622 MHz point lies in band 0 at vctl 0.868 V, where the line carries only 0.74 mA and the taps swing about 0.25 V pp. There the stage delays read 205.3, 195.5, 199.3 and 203.3 ps, rising and falling alike, which is a stage_delay of 5.37 ps against 3 ps, while tap_swing is met with 4.55 % (80-period design run of the line testbench's netlist, run cross-design-line-ffrch-622long, schematic). The line testbench itself gives no figure at this crossing (line testbench: ten-period runs too short with high resistors and capacitors).

The spread is settled from period 40 on, so it is not the start ring. It is the pattern of the ff corner (delay_line: stage delay spread at ff) at a lower current. Tap 0 has the largest swing but a slower edge than taps 1 to 3 (0.46 V/ns at its rising crossing against 0.48 to 0.50 V/ns), so stage 1 is slow and stage 2 fast while the edge settles along the line. Tap 4 carries the most load, has the slowest edge (0.45 V/ns) and the least swing, and stage 4 is slow too.

Fix: none yet. The dummy chain must give tap 0 the settled edge as well as the settled swing (Delay line, Known shortfalls), and at this crossing it must do so at band 0's lowest currents.
