# Phase interpolator and output buffer

Each sampling clock passes through an interpolator, which places its edge between two adjacent taps, and an output buffer, which turns the interpolator's differential output into a CMOS clock for the sampling switch of one sub-converter.

## Interpolator

The interpolator is a Gilbert-weighted cell that forms Vout = x Vlate + (1 - x) Vearly with x = code/16. It has one NMOS pair on the early tap and one on the late tap, each with a constant 100 uA tail mirrored from pb. The code never touches the tails. Instead the drain current of every pair device is split by 16 unit cascodes (W=1 L=0.5) with their gates at the code levels, so the current goes either to the output load or to a dump node.

| Pair | Always on | Bit k (2^k units) |
|---|---|---|
| early | 1 unit to the output | to the dump when code bit k is high, else to the output |
| late | 1 unit to the dump | to the output when code bit k is high, else to the dump |

Exactly 16 units conduct from every pair device at any code, so the split follows the unit count and the gate load on a tap stays the same at every code. Units are repeated rather than widened so that the weights do not depend on the width bins of the models. The two dumps together always carry one tail current, so the dump sits on two load resistors in parallel and stays near the output common mode.

The units are longer than the minimum because at L=0.15 the share of a unit followed its drain voltage, so the split between output and dump moved with the output swing and the output was no longer the weighted sum of the two taps (failure notes). Each code level drives up to 32 unit gates, whose sources jump when a pair switches. The levels therefore carry 200 fF of MIM to vdd each and come from inverters of W=2 and W=4, which settle them within about 1 ns of a code change, against more than a period with minimum inverters. Without the MIM the levels bounced by the coupled charge and moved the split, which showed as a step pattern on the code bits and as a large step from code 15 to the next tap.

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


## Testbench

The pi testbench runs the line with the loads of the top level: a converter on every tap, the dcc on tap 0, two interpolator pairs on every tap and 8 fF of wire a side. Interpolator A is the 90-degree interpolator on taps 2 and 3, B sits on taps 3 and 4 at code 0 and gives the step after code 15, and C takes the place of the 270-degree interpolator and the tap 4 dummy so that every tap still carries two pairs.

The bench holds the line at its 622 MHz point with a loop of its own before it reads anything. The loop is an ideal integrator on vctl (10 pF, clamped to 0.32 to 0.65 vdd) fed by a sign detector: around each edge of tap 0 the sign of tap 0 plus the sign of tap 4 is nonzero only while tap 4 is not yet the inverse of tap 0, and the sign of tap 2 gives it the same sense at both edges. Its mean is the mean of the rising and falling line delays less half the period, which is what the line testbench reads, and it does not depend on the swing. The loop is enabled after 4 periods and has a time constant of about 9 ns at tt.

The line starts without a kick, as in the line testbench. An initial condition holds the reference buffer's outputs (drivep, driven) at mid-supply in the operating point, so every stage starts balanced. The drive must then keep its first level for a quarter period and toggle every half period after that, so that its running mean has no offset and no coupling capacitor sees a net charge. The source's delay to the drive (lead) is 434 ps at tt and 555 ps at ss, more than a quarter period (402 ps), so the source rises at the start and falls lead plus a quarter period later. The drive then keeps its first level for lead and its second for lead plus a quarter period, which gives the same mean. lead is measured in a 2 ns run before the lock passes. Started from rest, with the drive at full swing in the operating point, the taps' duty still rang when the sweep began at the crossings with high resistors and capacitors (Crossings, Interpolator).

The bench runs in passes of one ngspice run:

1. Lock passes, one band at a time from band 0, each 44 periods at 50 ps steps, with the delay read in period 41. The first band in which the loop holds the mean delay within 10 ps of 804 ps with vctl inside the clamp is taken, as the band search takes the first band that reaches 804 ps.
2. The sweep pass starts the loop from the vctl found and keeps it running from period 4 to the end. From period 24 on the code of A steps every two periods, changed 0.5 ns after tap 2 rises, while taps 2 and 3 are both high. Each code is read in its second period, at steps of at most 10 ps. A's code does not change the load on taps 2 and 3, so the loop does not follow the codes. With vctl held from period 22, as before, the line at tt_rc_high drifted to a mean delay of 831 ps over the sweep (run cpu-pi-new-tt_rc_high).

Every edge of A is taken against B's edge in the same period. The bench prints the band, vctl, line delay and its spread over the sweep, the code delays, dnl_lsb, inl_lsb and the split: tap_spacing_ps (tap 2 to tap 3), code0_offset_ps (B's delay from tap 3 less A's from tap 2 at code 0), scurve_dnl_lsb (worst step within A's codes 0 to 15) and wrap_step_lsb (B at code 0 less A at code 15). Two extra buffers take copies of A's output at full and 76% swing at code 8 and give buffer_swing_skew_ps. If no band holds 804 ps the run stops with an error and prints no figure.

## Testbench start and CPU

The kick-free start and the running loop changed what the sweep reads at its first codes. At tt, against the deck that started from rest and held vctl from period 22 (run cpu-pi-old-tt), code 0 now lies 11.6 ps further from B and the difference falls smoothly to zero by code 6, which is the line still settling in the old run rather than noise of the step. Every run is `signoff sim signoff/kaytap.toml pi --corner C -j 1`, schematic, on this machine:

| figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| run | cpu-pi-old-tt | cpu-pi-new4-tt | cpu-pi-new4-ss | cpu-pi-new4-ff |
| band, vctl_v | 1, 0.866 | 1, 0.866 | 0, 0.778 | 1, 0.878 |
| line_delay_ps (spread over the sweep) | 804.3 (2.0) | 803.6 (1.1) | 803.8 (1.4) | 803.7 (0.5) |
| lsb_ps | 11.94 | 12.62 | 12.65 | 12.67 |
| dnl_lsb | 0.193 | 0.134 | 0.233 | 0.107 |
| inl_lsb | 0.34 | 0.28 | 0.23 | 0.39 |
| wrap_step_lsb | 1.19 | 1.13 | 1.23 | 1.02 |
| code0_offset_ps | -17.9 | 2.3 | 5.3 | 1.6 |
| duty_error_pct | -2.10 | -0.74 | 1.35 | -1.51 |
| buffer_swing_skew_ps | 2.13 | 2.09 | 4.42 | 1.48 |
| lead (ps) | | 434 | 555 | 332 |
| CPU (s) | 308 | 255 | 202 | 411 |

The CI runs before this change gave 0.19, 0.43 and 0.39 LSB at tt, ss and ff. In the Results below the ss figure was set by the step from code 0 to 1 (1.44 LSB), the first code read, and the largest step at ss is now the wrap step. The ss and ff runs before this change were not repeated on this machine. The sweep pass steps at most 10 ps instead of 5 ps and takes 10423 steps at tt against 20146, but the lock passes kept their 44 periods (48 before), because 36 periods with a late first drive edge left band 0 at ss 16 ps from 804 ps and no band was taken (run cpu-pi-new-ss). The bench therefore takes about 83% of its former CPU at tt, not half.

The passes now set the band, vstart, the buffers' park, the reference's measured lead and the code sources with alter on the circuit that one reset at the start builds, and the solver is KLU. Measured as the whole `signoff sim` command's user and system time from /usr/bin/time, one thread beside up to seven other runs, the bench took 575 s at tt (run new-pi2-tt) against 985 s for the form with a reset before each pass and Sparse (run base-pi-tt, commit c2c2600); these whole-command figures include each circuit build and are not comparable with the CPU row of the table. Without the first reset it took 661 s and held 1.7 GB against 1.1 GB (run nr-pi2-tt, beside run new-pi2-tt); why was not split. The band 1 lock pass ended at vint 0.8413 V and 805.0 ps against 0.8458 V and 801.4 ps in the former form, since the bench's loop is still moving at period 41 and the solver's rounding moves where it stands, and the sweep read dnl_lsb 0.1190 against 0.1164 and a line delay of 803.63 against 803.62 ps. ss and ff were run in this form only in CI.

## DNL split on the present line

The first valid run of the earlier bench on the present line read 2.68 LSB at tt (`signoff sim signoff/kaytap.toml pi --corner tt -j 1`, 205 s of CPU, schematic). We reran the same deck with the waveforms written out and read every period of each pass. Almost all of the figure is the bench, which read a line that had not settled.

| part | what the waveforms show |
|---|---|
| band and vctl | The first pass held vctl at 0.855 V and read band 0 at period 6 (512 ps) and band 1 at period 10 (2254 ps), while the line's delay still moved between 460 and 4117 ps. It picked band 0, and the secant pass took 654 and 597 ps from periods 5 and 11 and set vctl to 0.960 V. There the line settles at 586 ps with taps 1.04 V pp and 146 ps apart (LSB 8.7 ps), against band 1, 0.864 V and 804 ps on the line testbench. |
| code 0 to 1 step, 32.1 ps (the 2.68 LSB) | Code 0 was read at period 4 and code 1 at period 6, while the line delay fell from 604 to 500 ps. The tap 2 to tap 3 spacing fell from 148 to 122 ps (+26 ps on the step), B's delay from tap 3 fell from 232.5 to 211.4 ps (+21 ps) and A's delay from tap 2 fell from 241.1 to 226.7 ps (-14 ps). The buffers moved by less than 1 ps. |
| codes 1 to 4 | Read at periods 6 to 12 of the same settling, with steps of -10 to +5 ps. |
| interpolator, settled codes 8 to 15 | Steps of 6.6, 8.8, 8.7, 9.2, 9.2, 9.8 and 10.8 ps, and 17.9 ps (2.05 LSB) from code 15 to B, on 1.04 V pp taps at 146 ps. |
| output buffer | A's buffer delay stayed within 447.0 to 448.3 ps over codes 8 to 15, and the swing skew at code 8 was 2.2 ps. |

At ss the first pass found no tap 4 edge in band 1, and the log of the negative delay stopped the run with "argument out of range".

## Interpolator alone on sine taps

A design deck (not in the configuration) drives 16 interpolators at fixed codes and B from ideal sine taps 201 ps apart at 0.58 V pp, each into 4 fF, and reads the differential output crossings at tt (plain ngspice, schematic, about 4 CPU minutes a run). In a smaller deck of the same kind, against the weighted sum of the code 0 and B waveforms, the crossing of the first cell came 3.3 ps early at code 1, 16.5 ps early at code 8 and 7.6 ps early at code 15, so the cell did not superpose the taps. Two causes were found, the units' output conductance and the bounce of the code levels.

| cell | DNL (LSB) | steps, code 0 to 1 and 15 to B (LSB) |
|---|---|---|
| units L=0.15, minimum level inverters (first cell) | 0.42 | 0.77, 1.42 |
| units L=0.5 | 0.25 | 1.02, 1.25 |
| units L=1 | 0.32 | 0.99, 1.31 |
| units L=0.5, 200 fF output MIM | 0.44 | 1.02, 1.44 |
| units L=0.5, 1 pF ideal on each code level | 0.14 | 1.00, 1.11 |
| units L=0.5, 200 fF MIM on each code level | 0.14 | 1.00, 1.13 |

With both fixes the steps follow the mild bow of a weighted sum of two sines 45 degrees apart, from 1.08 LSB in the lower middle to 0.86 LSB at code 14. The output swing and the current did not change (565 mV pp at code 0, 223 uA a cell with its bias share).

## Results

Pi testbench on the present line with the cell as it is now, `signoff sim signoff/kaytap.toml pi --corner C -j 1`, schematic (no layout exists):

| figure | tt | ss | ff |
|---|---|---|---|
| band, vctl_v | 1, 0.865 | 0, 0.782 | 1, 0.877 |
| line_delay_ps (spread over the sweep) | 801.6 (0.9) | 806.4 (1.0) | 801.5 (1.0) |
| tap2_swing_mv | 593 | 705 | 454 |
| tap_spacing_ps | 199.4 | 202.9 | 200.7 |
| lsb_ps | 11.62 | 12.60 | 12.53 |
| dnl_lsb | 0.399 | 0.444 | 0.172 |
| inl_lsb | 0.93 | 0.64 | 0.31 |
| step from code 0 to 1 (LSB) | 0.60 | 1.44 | 0.83 |
| wrap_step_lsb | 1.23 | 1.25 | 1.04 |
| code0_offset_ps | -11.5 | -15.8 | 6.7 |
| pi_swing_code0_mv | 567 | 525 | 569 |
| buffer_delay_ps | 448.1 | 527.5 | 378.3 |
| buffer_swing_skew_ps | 2.1 | 4.4 | 1.5 |
| duty_error_pct | -0.59 | -1.47 | -0.97 |
| pi_current_ua (A with its bias share) | 221 | 211 | 231 |
| buffer_current_ua | 398 | 376 | 416 |
| CPU (s) | 416 | 370 | 619 |

The first cell on the same bench read 0.608 LSB at tt (the bench run from a copy of the project with that cell, 455 s of CPU), with steps from 0.39 LSB at code 0 to 1.54 LSB from code 15 to B and an INL of 1.63 LSB. Of the 2.68 LSB of the earlier bench, 2.07 LSB was therefore the bench and 0.61 LSB the cell at the right point, and the present cell takes that to 0.40 LSB. With the L=0.5 units alone, before the code levels had their MIM, the same bench read 0.366 LSB at tt and 0.437 LSB at ss (394 and 319 s of CPU), with wrap steps of 1.33 and 1.40 LSB and a step pattern on bit 3 at ss (0.75 and 1.17 LSB around code 8). The MIM took the wrap step down to 1.23 and 1.25 LSB and the bit pattern away, but the first step at tt went from 0.63 to 0.60 LSB, so the tt figure rose a little.

Where the DNL peaks, the split is now the first step, and it has opposite signs at tt and ss. At ss the taps swing 0.70 V pp and switch the pairs fully, so the pair currents are nearly square, and the output's RC gives the early-heavy codes the larger steps (1.44 LSB from code 0 to 1, falling to about 0.9). At tt the taps swing 0.59 V pp and the pairs switch over much of each edge, and the early-heavy codes get the smaller steps (0.60 LSB, rising to about 1.1). We take that to be the shape of the line's own edges, since ideal sine taps at the same swing give no such rise (previous section), but it has not been read from the tap waveforms yet. At ff (0.45 V pp) every step lies between 0.83 and 1.12 LSB. The buffers add 1.5 to 4.4 ps of swing skew at code 8. code0_offset_ps is the difference between taps 2 and 3 as the AC-coupled pairs see them, and it drops out of the DNL because every code is read against B, which sees tap 3 the same way.

## Shortfalls

The DNL row is met at tt, ss and ff, with 20% margin at tt but only 11% at ss. The remaining error is the edge shape of the line's taps, which the sine deck does not reproduce, so the next step is a design deck driven by the line's own tap waveforms at each corner. Sharper inputs (a limiting stage ahead of each pair) would make the currents square at every corner, which leaves only the output RC's curve, but it costs a stage and its current on every input. The code levels now take about 1 ns to settle after a code change, which does not matter for codes that are set through registers. The bench's lock passes do not model the vctl monitor's trips, only a clamp at 0.32 and 0.65 vdd.
