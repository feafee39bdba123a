# Phase interpolator and output buffer

Each sampling clock passes through an interpolator, which places its edge between two adjacent taps, and an output buffer, which turns the interpolator's differential output into a CMOS clock for the sampling switch of one sub-converter.

## Interpolator

The interpolator is a Gilbert-weighted cell that forms Vout = x Vlate + (1 - x) Vearly with x = code/16. It has one NMOS pair on the early tap and one on the late tap, each with a constant 100 uA tail mirrored from pb. The code never touches the tails. Instead the drain current of every pair device is split by 16 unit cascodes (W=1 L=0.15) with their gates at the code levels, so the current goes either to the output load or to a dump node.

| Pair | Always on | Bit k (2^k units) |
|---|---|---|
| early | 1 unit to the output | to the dump when code bit k is high, else to the output |
| late | 1 unit to the dump | to the output when code bit k is high, else to the dump |

Exactly 16 units conduct from every pair device at any code, so the split follows the unit count and the gate load on a tap stays the same at every code. Units are repeated rather than widened so that the weights do not depend on the width bins of the models. The two dumps together always carry one tail current, so the dump sits on two load resistors in parallel and stays near the output common mode.

The outputs are 4 kohm of res_high_po to vdd with 50 fF of MIM to vdd. Interpolation is only linear when each pair's contribution still moves for most of the 201 ps between the taps, so the outputs are deliberately slow (about 0.4 ns).

The taps sit at a common mode near 0.8 V, which leaves a DC-coupled pair no room for its tail. Every input is therefore coupled through 72 fF of MIM onto a gate bias of about 0.65 vdd, set by a res_high_po divider, with 45 kohm to each gate. The divider is cut by line_en. With line_en low the tails are off and both outputs rest at vdd.

## Output buffer

The buffer takes the interpolator output at its high common mode (about 1.6 V) through two resistor-loaded pairs, then two mirror amplifiers of opposite sense, an inverter on each side with a weak cross-coupled pair between them, and two inverters into the switch.

1. A narrow pair (W=1, 80 uA, 7.4 kohm) stays linear over the whole interpolator swing, so it moves the crossing by nothing when the swing changes.
2. A cascoded pair (W=4, 120 uA, 6 kohm) limits, and is made fast because the swing dependence of the chain collects in the stage that limits. The cascodes keep its limited drains from kicking back onto the first stage.
3. The mirror amplifiers (30 uA each) and the inverters give the CMOS clock. xd1_p is trimmed to 0.95 um for 50% duty at tt.

Driven alone from an interpolator-like source (edges into 4 kohm and 95 fF, 367 mV pp at the buffer), `signoff sim signoff/kaytap.toml buffer --corner C`, schematic:

| Figure | tt | ss | ff | old buffer tt / ss / ff |
|---|---|---|---|---|
| delay, input crossing to out at vdd/2 (ps) | 456 | 537 | 384 | 530 / 670 / 410 |
| delay change for 24% less swing (ps) | 4.2 | 6.8 | 2.5 | 33.2 / 44.1 / 20.7 |
| delay change for 0.1 V lower / higher input CM (ps) | 0.29 / -0.31 | 0.25 / -0.29 | 0.29 / -0.30 | -18.5 / 55.2 at tt |
| duty error (%) | -0.10 | 1.45 | -0.66 | -0.30 / 1.09 / -1.21 |
| supply, four buffers and bias core (uA) | 1653 | 1564 | 1735 | 873 / 791 / 975 |

The buffer draws about 400 uA at tt against 210 uA before, about 1.3 mW more for four.

## Results

The pi testbench runs the line with the loads of the top level: a converter on every tap, the dcc on tap 0, two interpolator pairs on every tap and 8 fF of wire a side. Interpolator A is the 90-degree interpolator on taps 2 and 3, B sits on taps 3 and 4 at code 0 and gives the step after code 15, and C takes the place of the 270-degree interpolator and the tap 4 dummy so that every tap still carries two pairs. The bench finds its own operating point in three passes of one run. The first holds vctl at the middle of the band search window (0.475 vdd) and steps through the four bands, and the band whose delay lies nearest 804 ps on a log scale is chosen. The second takes a secant step of 40 mV in that band, and the third sweeps the code at the vctl found, with the code changed while taps 2 and 3 are both high, where it does not change the current into either output. The bench prints the band, the vctl and the line delay of the third pass, and the split of the DNL: tap_spacing_ps (tap 2 to tap 3), code0_offset_ps (B's delay from tap 3 less A's from tap 2 at code 0), scurve_dnl_lsb (worst step within A's codes 0 to 15) and wrap_step_lsb (B at code 0 less A at code 15). Two extra buffers take copies of A's output at full and 76% swing at code 8 and give buffer_swing_skew_ps.

No complete run of the new bench has a valid result yet. The first full run at tt (9.7 CPU minutes) picked band 3 because of an indexing error in the band pass, since fixed, so its figures are not recorded here. In that run the first pass read 647, 750 and 811 ps in bands 0, 1 and 2 at 0.855 V, so band 2 is expected at tt. The ss and ff corners have not been run.

## DNL split from the interpolator alone

A design deck (not in the configuration) drives 16 interpolators at fixed codes and B from sine taps 45 degrees apart through 2 kohm, each into its own buffer and sampler, at tt. With tap 3 at 0.88 of tap 2's amplitude the crossing steps of the interpolator grow steadily from 6.3 ps at code 0 to 17.5 ps at code 15, and with equal source amplitudes the steps still grow from 9.6 to 16.2 ps (DNL 0.51 LSB at the interpolator crossing, 0.46 LSB at the buffer output). The buffer adds a code-dependent delay of 5 ps or less over the codes. The bow is therefore the interpolator's own, and it does not come from the buffer. A variant with half the tail current, W=8 input pairs and 8 kohm loads, which switches the pairs more fully, bowed the same way (8.2 to 18.1 ps), so it was not kept.

## Shortfalls

The DNL row has no new figure from the bench yet, and its margin at tt (0.497 LSB before this work) is not improved. The bow of the interpolator on slow taps is still open. The next step is to run the bench at tt, ss and ff and read the split it prints. The bench's CPU time is about 10 minutes a corner at tt, most of it in the code pass at 5 ps steps.
