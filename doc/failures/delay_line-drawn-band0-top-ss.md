# Delay line: the extracted line misses the fastest reference at ss

On the capacitance extraction of the drawn line (layout/delay_line.py, commit 5544287), band 0's shortest line delay at ss is 756.8 ps against 565 ps on the schematic, so the fastest reference falls to 660.7 MHz against the 800 MHz needed (line testbench, run x0-line-ss). At tt it reads 816.2 MHz and still passes (run x0-line-tt). Every other row of the line testbench holds at ss and tt on the extraction: ref_min 164.1 and 190.0 MHz, band overlap 25.3 and 39.3%, tap swing spread 1.44 and 2.09%, stage delay spread 1.41 and 1.25 ps. The tail margin at band 0's top at ss falls from 14.0 to 2.6 mV.

## Split

The 192 ps between the schematic and the extraction at ss were split by taking one group of extracted capacitors out of the netlist at a time (line testbench at ss, band 0 at the top of the vctl window):

| Capacitors taken out | Band 0 shortest delay (ps) | Share of the 192 ps |
|---|---|---|
| none (whole extraction) | 756.8 | |
| every cap on the stage outputs (taps, dummy and end outputs) | 647.2 | 110 ps, 57% |
| every cap on the gate nodes gp and gn | 692.7 | 64 ps, 33% |
| every cap on the tail nodes | 746.2 | 11 ps, 6% |
| rest (vbn, bank switch nodes, bias) | | about 7 ps, 4% |

Runs stap-line-ss, sgate-line-ss and stail-line-ss. The parts add up to 185 ps of the 192. A tap carries 31.9 fF (p) and 34.0 fF (n) in the extraction (layout/tap_caps.py), of which 7.3 fF couples into the next stage's gate beside its coupling capacitor, about 7.6 fF into its own bank's bottom plates, 2.8 fF into the other tap and the rest into vss, vdd and the stage's tail. A gate node carries about 10 fF beyond its coupling capacitor, mostly the capacitor's bottom plate to the substrate.

## Attempts

1. Redrawn tap wiring (failure note layout-tap-wiring-capacitance): the first drawn line read 893 ps at ss (560 MHz, run xline-ss). Separate spines, shields and short tap wires brought it to 756.8 ps (660.7 MHz).
2. More current at the top of the window, with wider tails for headroom, read on the extracted netlist with the device widths scaled: the steered share raised 1.5 times with tails of W=96 gave 678.2 ps (737 MHz, run x3-line-ss), and 1.85 times with W=112 gave 641.4 ps (780 MHz, run x4-line-ss). The delay falls only as about the 0.38th power of the current, because the diode loads' swing grows with it.
3. A sharper steering pair (W=24 in place of 6) with the steering reference at 0.47 vdd, so that ss's window top reaches 95% of the steered share instead of 70%, with tails of W=96: 658.5 ps (759 MHz, run x7-line-ss). With the stage's pfet loads 1.3 times wider as well it read 671.8 ps (run x6-line-ss).

None reaches 800 MHz, so the line is not changed and the models configuration keeps simulating the line's schematic until it does (signoff/pending, layout_delay_line). What is left is the load itself: a tap drives about 110 to 150 fF on the schematic, to which the drawn line adds 25 to 35 fF, and the stage at band 0's top moves about 1 V of swing. A stage sized for the drawn loads (a swing that does not grow with the current, or a pair and coupling network scaled together with the current) is the next step.
