# Reference buffer and duty-cycle corrector

The reference buffer turns the CMOS reference into the complementary drive of the first dummy stage in front of tap 0. The PFD compares tap 0 with the inverted tap 4, so the loop sets the line delay D to T minus the high time of tap 0, and tap 0 must be at 50% duty within 3 ps. The duty-cycle corrector (dcc) limits tap 0 through a differential chain that keeps its p-minus-n crossings, low-passes the limited signal and integrates the difference. The integrator sets the gate bias of one side of the last dummy stage against the other (trimn against trimp). That offset moves tap 0's duty by 6 to 11 ps per mV and holds it at DC, so the loop settles where tap 0's high time is T/2.

An earlier version of the dcc trimmed the reference buffer instead. Through the three AC-coupled dummy stages that trim reached tap 0 only for some tens of cycles, and its settled effect had the opposite sign, so the trim crept and its loop coupled with the DLL (see "Buffer trim, previous design"). The buffer's trim input now sits at half vdd, its no-correction point, on a divider in the top level.

## ref_buffer

An input inverter sharpens the reference. Its output feeds refd through one more inverter, which is never gated, and a trim stage whose falling edge is starved by an nfet with its gate on trim (W=3 L=0.5, beside a fixed W=0.42 L=1 leg). The rising edge has a fixed starved current. A higher trim speeds the falling edge of the trimmed node, so outp falls earlier and its high time shrinks. Only one edge is trimmed because pfet_01v8 needs about 1 V of source-gate voltage, so a pfet on trim could not share the range.

An inverter restores the trimmed edge before the split into the two outputs. The outp path is an inverter, a NAND with line_en and the output inverter. The outn path has a pass gate in place of the inverter, then a NOR with the inverted line_en and its output inverter. Weak cross-coupled inverters pull the two crossings together. With line_en low the NAND and NOR park outp low and outn high, and the trim stage's rise source is switched off, so nothing toggles except the input inverter and refd.

Trim sweep at tt, 622 MHz, 50% reference, outputs loaded by two W=4 L=0.15 gates and 10 fF each (design run of a sweep deck kept outside the repository, plain ngspice):

| trim (V) | outp high time minus T/2 (ps) |
|---|---|
| 0.7 | +131 |
| 0.8 | +65 |
| 0.9 | +4 |
| 1.0 | -37 |
| 1.1 | -63 |
| 1.2 | -78 |
| 1.4 | -91 |

The no-correction point is near 0.9 V, and plus or minus 65 ps are reached between about 0.8 and 1.1 V. The outp rising crossing leads the outn falling crossing by 2.4 ps and the falling pair differs by 3 to 9 ps (depending on trim), with the crossing at 0.94 to 1.01 V.

| Figure at tt | Value |
|---|---|
| supply current, running, 30 fF loads (previous testbench) | 0.17 mA |
| supply current, running, driving the first dummy stage (dcc testbench) | 0.23 mA |
| supply current, line_en low | 20 uA |

On the two-stage front of the previous testbench, tap 0 moved about 190 ps per volt of trim near 0.9 V at tt, against about 400 to 650 ps/V at the buffer's own output. Through the real line the effect fades within some tens of cycles (see "Trim authority through the real line").

In the top level trim is tied to a divider of two equal res_high_po (W=0.35 L=220, about 4.5 uA), which puts the buffer at its no-correction point. An nfet foot switch on line_en (W=4) turns it off in standby and moves trim by about 0.2 mV.

## Line trim

The last dummy stage (xdummy3 in delay_line) takes its two gate biases from the ports trimp and trimn, where every other stage takes gbias. A DC offset of trimn against trimp shifts the crossing of that stage's pair, so tap 0's duty moves with it, and no later AC coupling pulls it back. A higher trimn shortens tap 0's high time. We swept the trim by 5 mV steps around gbias with a sweep deck in plain ngspice, on a copy of the line in which only the inn side of the last dummy stage was trimmed (the sweep was not repeated on the committed line):

| Corner | trim for T/2 | gbias | slope near T/2 |
|---|---|---|---|
| tt | 1.043 V | 1.043 V | -7.0 ps/mV |
| ss | 0.992 V | 0.991 V | -6.2 ps/mV |
| ff | 1.095 V | 1.095 V | -10.5 ps/mV |

The response is linear to within a few % over plus and minus 150 ps, and it holds, because the bias is DC. After a 3 mV step tap 0 settled with a time constant of about 5 cycles (8 ns), which is the 20 kohm bias resistor with the 162 fF coupling capacitor and the pair's gate.

The other seven stages (the first two dummies, the four line stages and the end load) share one divider at 0.58 vdd in delay_line, two res_high_po of W=2.1 (L=82 and 113) with an nfet switch (W=4) at the bottom. It draws about 60 uA while line_en is high and nothing in standby, where gbias rises to vdd. Each stage used to carry its own always-on 10 uA divider, eight of them, about 144 uW in standby. The shared divider's Thevenin resistance is about 12 kohm, so the common mode of all fourteen gates now recovers with roughly 38 ns against about 21 ns before. With the dcc held for the whole run at ss and the 48/52 reference, tap 0's start differed from the one with a divider in every stage by up to 11 ps in the first 12 cycles and up to 3 ps through cycle 32, and by under 0.5 ps from cycle 40 on, with the same settled +6.05 ps (design runs duty-held-ss and dcc3-held-ss, 100 cycles, 64 and 58 s of CPU).

The line testbench keeps its dcc's trim unconnected and biases the last dummy stage from a divider of its own at 0.58 vdd, so it measures the line without duty correction. After the change it meets its rows at tt (`signoff sim signoff/kaytap.toml line --corner tt -j 1`, run duty-line-tt, schematic, 446 s of CPU).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ref_min | at most 450 MHz | 222.9 MHz | 192.4 MHz | 268.3 MHz |
| ref_max | at least 800 MHz | 1031.0 MHz | 821.9 MHz | 1227.8 MHz |
| band_overlap | at least 10 % | 21.9 % | 12.2 % | 32.5 % |
| tap_swing | at most 5 % | 1.36 % | 2.46 % | 1.22 % |
| stage_delay | at most 3 ps | 1.16 ps | 1.53 ps | 2.44 ps |

The ss and ff columns are the same command at those corners (runs duty-line-ss and duty-line-ff, 416 and 938 s of CPU).

The shared divider costs the line some of its fast end. Against the figures in the line document, ref_max fell from 1064.2 to 1031.0 MHz at tt, from 862.0 to 821.9 MHz at ss and from 1244.1 to 1227.8 MHz at ff (band 0's shortest delay rose from 469.8 to 485.0 ps and from 580.0 to 608.4 ps), and band_overlap from 25.2 to 21.9 % and from 17.7 to 12.2 %. DC does not explain it, because the shared divider sits 4 mV above the old one. We ran the line testbench at tt on copies of the design with gbias made stiffer (runs duty-lineL-tt, duty-lineL2-tt and duty-lineM-tt, 489, 475 and 492 s of CPU):

| gbias | ref_max at tt | band 0's shortest delay |
|---|---|---|
| a divider in every stage (line document) | 1064.2 MHz | 469.8 ps |
| shared, 60 uA (committed) | 1031.0 MHz | 485.0 ps |
| shared, 60 uA, 2 pF of MIM on gbias | 1041.1 MHz | 480.3 ps |
| shared, 120 uA | 1038.7 MHz (831.5 MHz at ss, run duty-lineM-ss) | 481.4 ps |
| shared, 60 uA, an ideal 20 pF on gbias | 1058.8 MHz | 472.2 ps |

So the stages do interact through the shared node, and only a node far stiffer than the gates' own 2.8 pF takes that out. Because 2 pF and twice the current each recover only a quarter to a third of the loss, the mechanism (a slow common-mode exchange between the stages while the testbench steps vctl, or a lasting one) was not split. The rows stay met at tt and ss, with 22 MHz of margin on ref_max at ss.

## dcc

The dcc is a limiter on tap 0, a two-pole low-pass, an integrating OTA and two followers that drive the last dummy stage's gate biases.

| Part | Devices | Purpose |
|---|---|---|
| input stage (dcc_input), one on every tap | pfet pair W=8 L=0.15, 20 uA tail from pb, 20 kohm res_high_po loads | DC-coupled, so its output crosses where tap0p crosses tap0n. A pfet pair suits the 0.45 to 0.95 V tap common mode. Taps 1 to 4 carry identical stages whose outputs are unused, so every tap carries the same load, about 8 fF a side. |
| second stage | same pair and tail, 20 kohm | gain |
| third stage | same pair and tail, 40 kohm | steers its whole tail, so the mean of o3p minus o3n follows the crossing duty at about 1 mV per ps at 622 MHz |
| low-pass, each side | 50 kohm and 20 fF, then 25 kohm into the OTA gate | two poles near 1 and 2 ns, about 18 mV of differential ripple |
| OTA | pfet pair W=6 L=0.5 on 20 uA, nfet diodes W=8 L=4, output mirrors at an eighth (nfet W=1 L=4, pfet W=1 L=4) | about 0.6 to 1.2 uA of output at full scale. The small pair gate keeps the lag of the 25 kohm filter resistor short. |
| output switch | transmission gate, nfet W=0.42 and pfet W=0.84 | closed only while line_en is high and hold is low |
| q park | nfet and pfet switches to a res_high_po divider at about 0.26 vdd (105 and 36 kohm), off in standby | holds the OTA output near the integrator's level while the output switch is open |
| integrator | 2 pF of MIM behind 9 kohm | 2 pF sets the integral gain and 9 kohm the proportional path, whose zero sits above the 8 ns lag of the last dummy stage's bias network |
| followers | two matched pfet_01v8 W=8 L=0.15, each in its own well on its source, 10 uA each from pb | trimn follows the integrator and trimp follows a gated divider at 0.198 vdd (210 and 52 kohm), both about 0.69 V up at tt (0.77 V at ss, 0.59 V at ff) |

Because trimp and trimn come from matched followers, no correction means the integrator equal to the divider at every corner, and the coupling capacitors' charge of the last dummy stage never reaches the integrator. Trim tied straight to the stage's bias resistor moved the integrator by 12.6 mV at standby entry (see the failure notes). The followers carry about 10 mV of ripple at the reference frequency.

The limiter stages are fast enough to limit at 622 MHz (the last stage swings its full 0.8 V), and its output duty follows tap 0's within about 1 ps. Its filtered mean does not follow its crossings exactly, and the closed loop settles 1 to 1.5 ps short of T/2 for the 52/48 reference at every corner (see the results). The offset of the OTA comes from the drain voltages of its mirrors, and a cascode on the output devices would remove most of it. Under mismatch the dcc settles at its own offset, which the next section splits by stage.


The sequencer raises hold two clk_div cycles before line_en falls and drops it one clk_div cycle after pfd_en rises at standby exit, so the integrator is frozen while the line stops and restarts. It also holds the dcc for the first four clk_div cycles after reset. The OTA keeps running on hold, because switching it on with the switch closed kicked trim. Left floating while the switch was open, q ran to a rail and its charge moved the integrator by about 2 mV at release, so it is parked. In standby every stage, the OTA, both followers' current sources and both dividers are switched off, and the OTA's mirror gates go to their rails, every tap's input stage alike.

The integrator floats while hold is high. With hold low for the operating point, as in every testbench, the dcc balances the static line, which puts the integrator at the no-correction point. With hold high from the operating point on, only leakage sets the integrator, and in the model deck of the loop testbench tap 0 then gave no whole cycle at any vctl level (see the failure notes).

| Port | Direction | Meaning |
|---|---|---|
| line_en | in | high runs the limiter, low switches the whole dcc off |
| hold | in | high freezes the integrator, as for the pump |
| tap0p ... tap4n | in | tap 0 is sensed, taps 1 to 4 carry equal input stages |
| trimp | out | gate bias of the inp side of the last dummy stage, fixed near 0.58 vdd |
| trimn | out | gate bias of the inn side of the last dummy stage, follows the integrator. Above trimp it shortens tap 0's high time. |

### Offset under mismatch

Eight fixed-seed mismatch samples at tt, 50/50 reference, on a modified copy of the dcc testbench that prints, over the same last 20 cycles as the testbench, the crossing duty of tap 0 and of the outputs of each limiter stage (o1, o2, o3), the means of o3p minus o3n and of fp minus fn, and the swing of o3p minus o3n (run dcc-split2-tt, schematic, about 41 s of CPU a sample, with the lvt followers). The loop settles where the OTA's input balances, so tap 0's error is the sum of the parts below. A stage's part is minus the shift of crossing duty from its input to its output. The mean part is the o3 mean (read at 0.61 mV per ps, the measured swing over a period) against o3's crossing duty, and it holds the third stage's load mismatch and the shape of its waveform. The filter part is fp minus fn against the o3 mean, and the OTA part is the fp minus fn at which the OTA's output balances, so its offset together with that of its mirrors.

The dcc testbench now sets each reference duty on vref's pulse with alter, on the circuit that one reset at the start builds, and the solver is KLU. Measured as the whole `signoff sim` command's user and system time from /usr/bin/time, one thread beside up to seven other runs, it took 498 s at tt against 571 s for the form with a reset before each duty and Sparse (runs new-dcc-tt and base-dcc-tt, commit c2c2600 for the latter), with every printed figure the same. Without the first reset it held 0.98 GB against 0.55 GB (run nr-dcc-tt, which ran under a lighter load, so its 435 s is not compared). ss and ff were run in this form only in CI.

| Sample | tap 0 | stage 1 | stage 2 | stage 3 | mean | filter | OTA | integ minus center (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | -35.1 | -21.6 | -11.6 | -13.2 | -6.8 | -0.1 | +18.3 | +8.8 |
| 2 | +1.0 | -7.8 | +10.5 | -0.7 | -1.5 | +0.5 | -0.1 | -2.4 |
| 3 | -9.0 | -13.4 | -5.2 | +2.2 | +0.6 | +0.5 | +6.2 | -19.3 |
| 4 | -3.2 | -6.1 | -3.8 | +8.9 | +1.0 | +0.3 | -3.5 | +0.8 |
| 5 | -41.6 | -4.7 | -26.6 | +2.6 | -0.4 | +0.4 | -13.0 | -8.0 |
| 6 | -10.0 | -12.1 | +5.4 | -3.4 | -1.1 | +0.2 | +1.1 | +4.7 |
| 7 | -4.6 | -1.6 | +5.3 | -2.6 | -4.4 | +0.3 | -1.5 | -7.8 |
| 8 | -2.0 | -1.6 | -7.3 | +0.2 | -3.5 | +0.6 | +9.8 | +4.6 |
| mean | -13.1 | -8.6 | -4.2 | -0.8 | -2.0 | +0.3 | +2.2 | -2.3 |
| standard deviation | 16.1 | 6.8 | 11.8 | 6.3 | 2.7 | 0.2 | 9.4 | 9.1 |

All figures are in ps of tap 0's duty except the last column. The parts add up to tap 0's error in every sample to within 0.1 ps. Tap 0's errors are within 0.7 ps of those that the design review lists from the testbench itself at all three references (-35, +1.3, -8.8 ps and so on). So the first pair is not the only large part. The second pair (the same W=8 L=0.15) is driven by a 20 kohm node whose slope is only a few times the tap's, and it gives as much as the first, the third about as much again, and the OTA (its W=6 L=0.5 pair, diodes and output mirrors) up to 18 ps. The filter gives nothing, because no DC current flows in its resistors. The followers give nothing to tap 0 either, because they sit behind the integrator, which takes up their offset as a shift of integ against center of up to 19 mV. A cure must therefore take in the three limiters, the third stage's loads and the OTA. Without mismatch the same deck reads -0.65 ps on tap 0, split into -0.03, -0.12 and -0.08 ps for the three stages, +0.44 ps for the mean, -0.43 ps for the filter and -0.82 ps for the OTA (run dcc-split4-tt, with the pfet_01v8 followers, 42 s of CPU), so the -8.6 ps mean of the stage-1 column over eight samples is chance and not a systematic part.

The dcc does not meet its share of the budget under mismatch (0.6 ps sigma, every sample within about 1.5 ps). A first chopper around the limiters and the OTA left its own two halves unequal, by 5 to 9% of the chop period, and was not committed (see the failure notes). The committed dcc is therefore still unchopped, with the first pair at W=8 and the offsets above.

Runs of the split and the followers, all of the schematic with one ngspice thread:

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| split under mismatch (dcc-split2-tt) | modified copy of the dcc testbench, 50/50 only, 8 samples, `signoff sim` with a scratch configuration, `--samples 8 -j 2` | tt | 331 s for 8 samples |
| split, no mismatch (dcc-split4-tt) | the same deck, `--samples 0` | tt | 42 s |
| follower operating point | design deck, one follower on 10 uA | tt, ss, ff | under 1 s |
| dcc, pfet_01v8 followers (dcc-fol) | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` | tt, ss, ff | 121, 128, 166 s |
| hold, pfet_01v8 followers (dcc-folhold) | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` | tt, ss, ff | 1.3 s |
| first chopper (dcc-new1-tt, dcc-probe1-tt, dcc-probe2-tt) | modified copies of the dcc testbench, 50/50 only, 80, 40 and 60 cycles | tt | 303, 270, 442 s |

## Testbench

The `dcc` testbench drives the reference through 50 ohm and two inverters into ref_buffer, which drives the real delay_line in band 1, so tap 0 comes out of the three dummy stages with their RC loads exactly as in the top level. The buffer's trim sits at half vdd from a source, and the dcc drives the last dummy stage's gate biases. Taps 0 and 1 carry their real loads (converters, the two interpolators on taps 0 and 1 at code 8, 8 fF of wire a side, ref_c with 12 fF for the PFD, sampler and wire). Taps 2 to 4 carry the line's own model of a tap's converter and interpolator pairs (106 fF in series with 3.45 kohm a side) and 8 fF of wire. Every tap carries its dcc input stage. The replica bias sets vbn from vctl = 0.84 V.

Hold is low only for the operating point, so the dcc balances the static line and the integrator starts at its no-correction point at every corner. It is then high until cycle 32 (nstart), as the sequencer holds the dcc for its first four clk_div cycles of eight reference cycles while the line starts. With a fixed .ic on the integrator instead, tap 0 sat 20 to 24 ps below T/2 at ff before the release, about 2 mV of trim away from the static balance (run dcc3-a-ff).

For each of the 48/52, 50/50 and 52/48 references the testbench runs 80 cycles and measures tap 0's high time at every p-minus-n crossing pair. It prints:

| Figure | Meaning |
|---|---|
| tap0_duty_error_ps | absolute mean of tap 0's high time minus T/2 over the last 20 measured cycles (about cycles 59 to 78), once for each duty (row dcc_duty, 3 ps) |
| tap0_duty_error_signed_ps | the same with its sign |
| trim_move_mv | mean integrator voltage over the last cycle minus that of the cycle 20 cycles before |
| settle_cycles | cycles from the start after which every cycle's error stays within 1 ps of the settled mean |

trim_move_mv is read on the integrator because the followers' ripple made one-cycle means of trimn minus trimp read up to 0.3 mV apart with the integrator held still. The followers are matched and fast, so the trim moves as the integrator does.

With `recovery=1` the same deck adds standby (line_en low for nstandby cycles), a run, a preset (vctl to 0.62 vdd for npreset cycles) and a run, and prints the recovery cycles and final errors after each, and the integrator's drift during standby.

The line starts slowly. With the dcc held for the whole run at ss and the 48/52 reference, tap 0 is 213 ps short of T/2 in cycle 6, crosses T/2 near cycle 18, reads +30 ps at cycle 26 and settles at +6 ps only near cycle 50 (design run duty-held-ss). The dcc is released at cycle 32, when tap 0 still reads +23 ps, so the loop integrates the rest of that tail as if it were lasting and must shed it again (see the split below).

## dcc_hold testbench

The `dcc_hold` testbench holds the integrator at 0.36 V, its level at tt, in standby for 1 ms, the taps parked at 0.72 V, and prints the droop (trim_droop_mv) and the equivalent current on the integrator (trim_leak_pa).

## Results

Schematic, `signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1` (runs duty-dcc2-tt, -ss and -ff, 140, 158 and 184 s of CPU), with the lvt followers of the previous design. Each cell gives tap0_duty_error_signed_ps, trim_move_mv over the last 20 cycles and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | +0.14, +0.08, 51 | -1.01, +0.01, 60 | +0.71, +0.06, 47 |
| 50/50 | -0.25, +0.11, 50 | -1.24, -0.01, 59 | -0.30, +0.02, 39 |
| 52/48 | -0.61, +0.08, 49 | -1.44, +0.03, 57 | -1.27, +0.03, 45 |

The row dcc_duty (3 ps) is met at all three corners with at least 1.56 ps of margin, tap 0 is within the 2 ps we aimed for, and the integrator moves by at most 0.11 mV over the last 20 cycles. The dcc draws 0.175 mA at tt (0.168 mA at ss, 0.183 mA at ff), and the buffer 0.228 mA (0.219 and 0.238 mA).

The same command with a 4.5 kohm zero resistor, the line and the rest of the dcc as above (runs duty-dcc1-tt, -ss and -ff, 130, 133 and 177 s of CPU, trim_move_mv then read on trimn):

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | -0.68, -0.16, 51 | -2.29, -0.37, 45 | +0.61, -0.05, 54 |
| 50/50 | -0.92, -0.22, 39 | -2.08, -0.43, 46 | -0.58, -0.03, 50 |
| 52/48 | -1.21, -0.02, 41 | -1.81, -0.03, 47 | -1.37, -0.03, 52 |

### pfet_01v8 followers

The followers are now pfet_01v8 (W=8 L=0.15, each in its own well on its source) in place of pfet_01v8_lvt (W=4 L=0.5). A DC operating point of one follower on 10 uA with its gate at 0.45 V gave 0.69, 0.77 and 0.59 V of source-gate voltage at tt, ss and ff, against 0.59, 0.68 and 0.50 V for the lvt device, so the divider behind center was lowered from 0.257 to 0.198 vdd (bottom resistor L=80 to L=57) and the park divider from about 0.26 to 0.2 vdd (L=40 to L=29). The integrator now sits near 0.36 V at tt instead of 0.45 V. The W=4 L=0.5 pfet_01v8 of the failure notes needed 1.14 V, which the short, wide device avoids.

`signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1` (runs dcc-fol-tt, -ss and -ff, schematic, 121, 128 and 166 s of CPU). Each cell gives tap0_duty_error_signed_ps, trim_move_mv and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | -0.39, +0.05, 47 | -0.94, +0.04, 56 | +0.03, +0.06, 43 |
| 50/50 | -0.65, +0.10, 45 | -1.14, +0.06, 55 | -0.90, +0.02, 37 |
| 52/48 | -0.91, +0.09, 35 | -1.35, +0.09, 51 | -1.85, +0.06, 37 |

The row dcc_duty is met at every corner with at least 1.15 ps of margin. Against the lvt followers tap 0 moved by -0.3 to -0.5 ps at tt, by -0.6 to -0.7 ps at ff and by +0.1 ps at ss. The dcc draws 0.176, 0.169 and 0.184 mA. With line_en low every current source of the followers is still gated off by xm33 and xm37, and nothing else in the dcc changed.

`signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` with the integrator held at 0.36 V, its new level (runs dcc-folhold-tt, -ss and -ff, 1.3 s of CPU each), gave a droop of +0.57, +0.71 and +0.77 mV (1.15, 1.43 and 1.56 pA), against +0.46, +0.62 and +0.60 mV at 0.45 V with the lvt followers. The drift is about a quarter larger and has the same sign. We did not split it, but the lower integrator puts 90 mV more reverse bias on the diffusion of the output switch's pfet, whose well sits at vdd, and that diffusion was the larger of the two leaks in the split under Hold.

### Split of the ss figure

The 4.5 kohm figure missed the 2 ps aim at ss. We split it for the 48/52 reference into the line alone, with hold kept high for the whole run so the trim stays at its no-correction point (design runs duty-held-ss and duty-held-ff, 100 cycles, 64 s of CPU each), and the closed loop. The design runs print every other cycle, so their means over cycles 59 to 78 differ from the testbench's by a few tenths of a ps.

| Part, cycles 59 to 78 (ps) | ss 48/52, 4.5 kohm | ss 48/52, 9 kohm | ff 52/48, 9 kohm |
|---|---|---|---|
| line alone, settled (mean of cycles 80 to 98) | +6.05 | +6.05 | +5.55 |
| line alone, start still settling | +0.18 | +0.18 | +0.00 |
| dcc correction | -8.52 | -7.26 | -6.79 |
| closed loop | -2.29 (testbench) | -1.03 (design run duty-varE-0.48-ss), -1.01 (testbench) | -1.24 (design run duty-varE-0.52-ff), -1.27 (testbench) |

At ff the line has no tail left by cycle 59, and the 1.2 ps left there is the loop's own settled error. So the miss at ss was the dcc's correction overshooting the line's static error by 2.3 ps. The loop integrates the start tail after the release at cycle 32 (+23 ps there, +6.8 ps at cycle 48) and sheds it again with a time constant of about 25 cycles at ss. A larger proportional path answers the tail at once and leaves less of it in the integrator. With 9 kohm the closed loop at ss 48/52 reads -0.70 ps at cycle 78 and -0.72 ps at cycle 96, so what is left at ss is mostly the loop's own settled error.

### Zero resistor and integrator

Design runs of the dcc testbench deck, one reference, 100 cycles, the dcc as committed except for the integrator (runs duty-varA to duty-varF, 56 to 86 s of CPU). Each cell gives tap 0's extreme after the release at cycle 32, the mean of cycles 59 to 78, and the values at cycles 78 and 96.

| Integrator | ss 48/52 | ff 52/48 |
|---|---|---|
| 4.5 kohm, 2 pF (working copy before the shared divider, run dcc3-h6) | -3.6, -2.5, -1.9, -1.1 | -2.8, -1.4 at cycle 78 |
| 6.8 kohm, 2 pF | -4.2, -1.7, -1.1, -0.8 | not run |
| 6.4 kohm, 1.4 pF | -6.3, -3.1, -1.7, -0.6 | not run |
| 4.5 kohm, 1.5 pF | -5.4, -3.7, -2.4, -0.8 | not run |
| 9 kohm, 2 pF (committed) | -5.2, -1.0, -0.7, -0.7 | -2.9, -1.2, -1.3, -1.4 |
| 11.3 kohm, 2 pF | -6.3, -0.5, -0.5, -0.7 | -3.4, -1.2, -1.2, -1.3 |

A smaller capacitor (more integral gain) deepens the overshoot on the start tail, and a larger resistor (more proportional gain) sheds it faster. Neither 9 nor 11.3 kohm rings at ff. We kept 9 kohm, which leaves margin against the ff loop's higher gain and was run through every testbench. 11.3 kohm would halve what is left at ss.

### Hold

`signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` (runs duty-hold-tt, -ss and -ff, 1.4 to 1.6 s of CPU), integrator held at 0.45 V for 1 ms in standby.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_droop_mv | +0.46 | +0.62 | +0.60 |
| trim_leak_pa | 0.92 | 1.25 | 1.22 |
| tap 0 after 1 ms of standby, at the line trim's slope | -3.2 ps | -3.8 ps | -6.3 ps |

The integrator drifts up, which shortens tap 0's high time. The dcc takes it out once hold falls after standby exit, but tap 0 starts the locked run with it. Variants of the hold deck show where it comes from: without the output switch's pfet the droop is -0.23, -0.89 and -0.25 mV, so the pfet's diffusion on the integrator, whose well sits at vdd, pushes the integrator up by about 0.7 to 1.5 mV and the nfet pulls it down by 0.2 to 0.9 mV. Halving the pfet (W=0.42) gave +0.45, +0.34 and +0.57 mV, and parking q at the integrator's level in standby changed nothing, so the channel does not leak. A larger integrator capacitor is the direct fix, and with it a retuned zero.

### Standby and preset recovery

dcc testbench with recovery=1 at tt and the 50/50 reference only (design run of the deck with the three-reference loop cut to one, run duty-recovery-tt, 249 s of CPU). The integrator drifted by -0.17 mV over the 200 standby cycles. After standby exit, with gbias back from vdd, tap 0 gave no sound crossing pair for about 32 cycles, came within 10 ps of T/2 about 48 cycles after exit and ended the 60-cycle run after standby at +4.2 ps, still with hold high. That is no slower than the restart with a divider in every stage (no crossing for 23 to 33 cycles and still 10 to 18 ps of swing at the end of the same run, run dcc3-recovery-tt). After the preset's release tap 0 peaked at +15 and -8 ps and was within 0.3 ps of its final -1.0 ps from about 32 cycles on. standby_recovery_cycles and preset_recovery_cycles read 59, because both compare with the error before standby (+0.89 ps, read while hold had already been high for 16 cycles). The same run at ss with the 48/52 reference (run duty-recovery-ss, 259 s of CPU) gave -0.80 ps before standby and an integrator drift of -0.12 mV in standby. Tap 0 gave no sound crossing pair for about 30 cycles after exit, came within 10 ps of T/2 about 52 cycles after exit and read +0.72 ps over the last 10 cycles of the run after standby. After the preset's release it peaked at +13.5 and -4.9 ps and was within 1 ps of its final -0.74 ps from about 36 cycles after the release on (preset_recovery_cycles 35). The recovery was not run at ff.

### Runs of this round

All runs are of the schematic (no layout exists), one ngspice thread each. Design runs use copies of the testbench decks with the corner models of signoff and are kept outside the repository.

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| dcc, committed | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` (duty-dcc2) | tt, ss, ff | 140, 158, 184 s |
| dcc, 4.5 kohm zero | the same (duty-dcc1) | tt, ss, ff | 130, 133, 177 s |
| hold | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` (duty-hold) | tt, ss, ff | 1.4 to 1.6 s |
| hold, switch variants | copies of the hold deck | tt, ss, ff | about 1.5 s |
| line | `signoff sim signoff/kaytap.toml line --corner X -j 1` (duty-line-tt, -ss, -ff) | tt, ss, ff | 446, 416, 938 s |
| line, stiffer gbias | the same on copies of the design (duty-lineL, -lineL2, -lineM) | tt, ss (120 uA only) | 475 to 492 s |
| line alone, hold kept high | design deck, 100 cycles, one reference (duty-held) | ss, ff | 64, 64 s |
| integrator variants | design deck, 100 cycles, one reference (duty-varA to duty-varF) | ss, ff | 56 to 86 s |
| standby and preset recovery | dcc testbench, recovery=1, one reference (duty-recovery-tt at 50/50, -ss at 48/52) | tt, ss | 249, 259 s |
| loop, dcc held from the operating point in the model deck | `signoff sim signoff/kaytap.toml loop --corner tt -j 1` (duty-loop-tt), stopped without a start point | tt | 614 s |
| loop | the same (duty-loop2-tt) | tt | 1144 s |
| loop, trim held | copy of the loop deck (duty-loopheld-tt) | tt | 480 s |
| loop, 320 cycles | copy of the loop deck (duty-looplong-tt) | tt | 823 s |
| loop, 320 cycles, trim held | copy of the loop deck (duty-loopheldlong-tt) | tt | 782 s |

## The loop at tt

`signoff sim signoff/kaytap.toml loop --corner tt -j 1 --out duty-loop2-tt` on the committed design (schematic, 1144 s of CPU, 534 s of it the model's fit and 613 s the 158-cycle closed run). The run started 40 ps from lock in band 1 at vctl 0.801 V.

| Figure | tt |
|---|---|
| locked | 0 |
| phase_error_ps | 7.38 |
| output_spacing_ps | 4.35 |
| vctl_drift_mv | 5.66 |
| power_mw | 12.02 |
| settle_cycles | 153 |
| error over the last 40 cycles | -5.7 to +41.5 ps |
| error over the last 20 cycles | -5.7 to +23.9 ps |

The lock flag stays low, because the loop has not finished pulling in. vctl still rises by 24 mV over the last 40 cycles and 5 mV over the last 20, and the error's mean walks down from about +35 to +8 ps while it swings around that mean with a period of about 9 cycles. The previous design's tt run (run loop6-tt, buffer trim) swung between -34 and +37 ps with vctl moving by 2.7 mV over its last 40 cycles.

We split the wander with a copy of the same deck in which the dcc is held from just after the operating point, so the trim stays at its no-correction point for the whole run (run duty-loopheld-tt, 480 s of CPU). Swings are over the last 40 cycles, and detrended swings are taken after removing a straight line fitted to the same cycles.

| Run | error | error, detrended | tap 0 high time minus T/2 | vctl move |
|---|---|---|---|---|
| dcc running (duty-loop2-tt) | -5.7 to +41.5 ps, 47 ps pp | 38 ps pp | -7.3 to +11.5 ps | +23.6 mV |
| trim held (duty-loopheld-tt) | +0.8 to +40.9 ps, 40 ps pp | 37 ps pp | -1.6 to +14.6 ps | +25.3 mV |
| previous design, buffer trim (loop6-tt) | -33.5 to +37.1 ps, 71 ps pp | 70 ps pp | -16.2 to +16.7 ps | -2.7 mV |

With the trim held the wander is as large as with the dcc running, so the dcc's loop no longer drives it, where with the buffer trim it was about three quarters of it. What is left is the loop still pulling in (the trend, about 10 ps of the swing) and the line's own duty and delay wander while vctl moves, which the stages' 3.2 ns input coupling passes along the line (tap 0's duty alone swings by 16 ps with the trim held). To see the loop after it has pulled in, we ran a copy of the signoff deck with the reference written for 320 cycles (run duty-looplong-tt, 823 s of CPU). Its errors follow the signoff run's to within 1 ps up to cycle 21 and then part by up to 84 ps (cycle 45), presumably because ngspice's time steps depend on the stop time. vctl settled near cycle 160.

| Figure, last 20 cycles of 320 | tt |
|---|---|
| locked | 0 |
| phase_error_ps | 3.12 |
| output_spacing_ps | 1.43 |
| vctl_drift_mv | 0.58 |
| error, last 40 cycles | -5.1 to +7.9 ps |
| error, last 20 cycles | -3.8 to +7.9 ps (11.7 ps pp, halves 4.6 ps apart) |
| tap 0 high time minus T/2, last 40 cycles | -7.0 to +2.6 ps |

Once pulled in, the loop holds vctl within 0.6 mV and the error within about 13 ps pp, against 71 ps with the buffer trim. The same 320-cycle run with the trim held from the operating point (run duty-loopheldlong-tt, 782 s of CPU) swung between -1.4 and +16.0 ps over the last 40 cycles and 11.6 ps pp over the last 20, with tap 0's duty between -1.1 and +12.4 ps and a phase error of 6.3 ps. So the wander left after pull-in is the line's and the loop's own, and the dcc only takes out tap 0's mean duty error. The lock flag still reads 0, because the last 20 cycles span 11.7 ps against the 10 ps allowed and the means of their halves differ by 4.6 ps against 2 ps.

These loop runs, like every loop run before them, let ngspice step up to 32 ps (T/50). At that step the crossings carry a few ps of numerical error, which the stages' coupling networks integrate into a wander of the line's duty and delay, and the same tt deck with the line and the trim held by sources wanders by 38 ps at 32 ps steps and by 0.7 ps at 10 ps (Delay line, Duty at the lock point). The wander in the tables above is therefore mostly numerical. The loop testbench now steps at most 20 ps, and with hold kept low it locks at tt with the dcc running (run me-loop3-tt, locked 1, phase error 1.45 ps, vctl drift 0.03 mV). The slow pull-in of duty-loop2-tt also had a second cause: its hold stayed high until pfd_en rose, and the pump's down sink comes back only about 100 ns after hold falls (failure notes, charge pump hold release).

## Development of the line trim

The trim on the last dummy stage was first tried on a copy of the line in which only the inn side of that stage returned to a trim port. The dcc was resized for its slope, several times what the buffer trim gave: the output mirrors carry an eighth of the pair current, the integrator had 2 pF behind a 4.5 kohm zero, and the first filter resistor is 50 kohm. With trim tied straight to the bias resistor, the coupling capacitor dumped its charge into the integrator at every common-mode step of the line, so trim is driven by a follower (see the failure notes).

We ran the dcc testbench on that line copy with trim starting at gbias (design runs, 80 cycles, three references). Each cell gives tap0_duty_error_signed_ps, trim_move_mv and settle_cycles.

| Reference | tt, no follower | ss, no follower | ff, no follower | tt, follower | ss, follower |
|---|---|---|---|---|---|
| 48/52 | +0.70, -0.30, 79 | -2.05, -0.85, 79 | +3.04, -0.02, 52 | +0.43, -0.84, 79 | -12.15, -3.55, 79 |
| 50/50 | +0.27, -0.33, 61 | -2.07, -0.83, 62 | +2.16, -0.01, 43 | -0.18, -0.84, 79 | -11.16, -3.43, 79 |
| 52/48 | -0.11, -0.19, 59 | -2.12, -0.55, 61 | +1.24, -0.04, 43 | -0.69, -0.50, 79 | -10.25, -2.79, 79 |

The version without the follower (trim on the integrator itself) settled in 43 to 79 cycles, mostly because the line's start kicks the integrator by 15 to 25 mV in the first 10 cycles, but it left 2.1 ps at ss and 3.0 ps at ff 48/52 as static error, and in the recovery run (tt, 48/52) the line's coupling charge moved trim by 12.6 mV during standby, leaving tap 0 22 ps above T/2 after standby and 23.6 ps below after the preset. The follower removes that path, but with it the start kick is no longer partly cancelled by the same coupling charge, and the loop overshot to +170 ps at ss and had not settled in 80 cycles (ff was not completed, and the recovery run with the follower was not made). With the line trim, the dcc's settling from a cold start is set by the line's own start (tap 0 is 300 to 450 ps short of T/2 in cycles 4 to 10 and drifts for another 20 cycles). In the top level the sequencer holds the dcc for four clk_div cycles after reset, which the testbench did not model then.

### First closed loop

The next step was the design described above with a divider in every stage and a 4.5 kohm zero, first with a fixed .ic on the integrator (runs dcc3-a) and then with the hold timeline of the testbench (runs dcc3-b). It reached the 3 ps row with little margin at ss, which the split below traced to the line's start tail.

#### Split of the 80-cycle figure

The figure is the mean of cycles 59 to 78. We ran one reference a run for 100 cycles, once with hold kept high throughout (the line alone with trim at its start point) and once with the loop closed, and read tap 0's crossing error, the limiter output's crossing error and the mean of fp minus fn cycle by cycle (design runs dcc3-held and dcc3-h6, the dcc as in the table of results below). These design runs stop at a different time from the testbench's own, and their figures differ from it by about 0.1 ps.

| Part (ps) | ss 48/52 | ff 52/48 |
|---|---|---|
| line alone, settled, trim at the static balance point | +6.05 | +5.39 |
| line alone, start still settling in cycles 59 to 78 | +0.22 | +0.01 |
| dcc correction in cycles 59 to 78 | -8.84 | -6.81 |
| closed loop, cycles 59 to 78 | -2.57 | -1.41 |

The closed loop's own settled error is the second limit. At ff the loop was settled from cycle 70 on at -1.42 ps, with the limiter output's crossing error at -1.28 ps and the mean of fp minus fn at -0.2 mV, so the filtered mean of the limiter output misses its crossing duty by about 1.1 ps and the OTA's balance point adds little. At ss the 52/48 reference settled flat at -2.0 ps from cycle 55 on. The first limit is the line's start. With the dcc held, tap 0 at ss 48/52 still reads +28 ps at cycle 30 and reaches its settled value only near cycle 50, while the sequencer's hold ends at cycle 32. The loop integrates that tail as if it were lasting, overshoots to -3.6 ps near cycle 54 and then recovers with a time constant of about 25 cycles.

#### Loop variants

All variants ran at ss 48/52 and ff 52/48 for 100 cycles (design runs dcc3-h2 to dcc3-h7). Each cell gives tap 0's extreme after the release at cycle 32 and the value at cycle 78.

| OTA and integrator | ss 48/52 | ff 52/48 |
|---|---|---|
| W=20 pair, mirrors at an eighth, 4.5 kohm and 2 pF (previous sizes), q left floating | -5.3, -2.2 | -15.4, -2.3 |
| the same with q parked and mirrors at a quarter | -15.9, +5.7 | -14.7, -0.7, +9.9 near cycle 58 |
| W=8 pair degenerated by 10 kohm, mirrors at a quarter, 2 kohm | -3.7, -3.2 | -3.1, -1.4 |
| W=6 pair, mirrors at an eighth, 4.5 kohm | -3.6, -1.9 | -2.8, -1.4 |
| W=6 pair, mirrors at a quarter, 2.25 kohm | -11.1, +0.1 | -6.8, -2.4 |

The loop gain spreads by about three between ss and ff. The line trim's slope goes from 6.2 to 10.5 ps/mV, and the OTA's transconductance near weak inversion rises in the cold. The lags of the stage's bias network (about 8 ns), the two-pole filter and the OTA's long mirrors keep the closed loop's time constant at roughly 10 cycles at ff before it rings, which leaves about 25 cycles at ss. The degenerated pair evens the spread out but lowers the OTA's transconductance enough that the offset from its mirrors' drain voltages left f at -3 to -5 mV at ss. From the second variant on, the output switch is minimum size and q is parked on a divider at integ's level while the switch is open. That did not remove the step of about 2 mV on trimn at release (ff). About half of it is the zero resistor carrying the OTA's current (integ sat 1 mV above the capacitor right after release), and the rest is the integrator's own ramp and the followers' ripple, so the step is the loop's proportional path and not charge from q.

#### Results of the first closed loop

`signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1` on the first closed loop with the W=6 pair, mirrors at an eighth, 4.5 kohm and 2 pF (runs dcc3-b-tt, -ss and -ff, schematic). Each cell gives tap0_duty_error_signed_ps, trim_move_mv over the last 20 cycles and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | -0.70, -0.17, 53 | -2.44, -0.39, 45 | +0.60, -0.05, 54 |
| 50/50 | -1.02, -0.23, 39 | -2.22, -0.46, 46 | -0.54, -0.03, 49 |
| 52/48 | -1.29, -0.04, 40 | -1.96, -0.05, 48 | -1.39, -0.03, 52 |

The row dcc_duty reads met at every corner, but with 0.56 ps of margin at ss and not settled there. trim_move_mv on the line trim carries about 0.3 mV of noise from the followers' ripple (about 10 mV at 622 MHz on each of trimp and trimn) even with the integrator held. The dcc drew 0.175 mA at tt (0.168 mA at ss, 0.183 mA at ff).

Hold, `signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` on the first closed loop (runs dcc3-hold-tt, -ss and -ff): +0.46, +0.62 and +0.60 mV over 1 ms. At the line trim's slope that is 3 to 6 ps of tap 0 after 1 ms of standby, against well under 0.1 ps on the buffer trim, so the hold leakage matters again with a DC-holding trim.

The same testbench run for 300 cycles at ss with the 48/52 reference (design run of the deck with nsettle=300 and one reference, run dcc3-long-ss) settled at -0.5 ps from about cycle 140 and stayed there to cycle 298 (-0.48 ps over the last 20 cycles), with trim moving by +0.003 mV over those cycles. The creep of the buffer trim is gone, and the slow part of the figure above is the loop still recovering from the line's start.

Standby and preset recovery, dcc testbench with recovery=1 and one reference a run (design runs dcc3-recovery-tt at 50/50, -ss at 48/52 and -ff at 52/48). The integrator drifted by -0.31, -0.33 and -0.30 mV over the 200 standby cycles, or about +2 ps of tap 0. After standby exit tap 0 did not cross at all for 23 to 33 cycles, and the line was still swinging by 10 to 18 ps when the preset began 60 cycles after exit, with hold still high. So the run after standby shows the line's restart and not the dcc, and standby_recovery_cycles reads 59 at every corner. After the preset's release the dcc (released 12 cycles into the preset) brought tap 0 within 3 ps of its final value for good after 32 cycles at tt, 36 at ss and 32 at ff, where tap 0 was within 1 ps after 17 cycles and dipped to -6.4 ps once more near cycle 30. The final errors were -0.47, -0.82 and -1.68 ps, and within 1 ps of them after 35 cycles at tt but not within the 60-cycle run at ss and ff (preset_recovery_cycles 35, 59 and 59).

#### Runs of the first closed loop

All runs are of the schematic, one ngspice thread each. Design runs use copies of the testbench decks with the corner models of signoff.

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| first closed loop, .ic on integ at 0.257 vdd | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` on the first closed loop (dcc3-a) | ss, ff | 149, 186 s |
| line alone, hold kept high | design deck, 100 cycles, one reference (dcc3-held) | ss, ff | 58, 71 s |
| loop variants | design deck, 40 to 120 cycles, one reference (dcc3-h1 to dcc3-h7) | ss, ff | 36 to 78 s |
| first closed loop, 4.5 kohm | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` (dcc3-b) | tt, ss, ff | 134, 140, 191 s |
| hold | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` (dcc3-hold) | tt, ss, ff | 1.4 to 1.7 s |
| first closed loop, 300 cycles | dcc testbench, nsettle=300, 48/52 only (dcc3-long-ss) | ss | 175 s |
| standby and preset recovery | dcc testbench, recovery=1, one reference (dcc3-recovery) | tt, ss, ff | 240, 222, 267 s |

## Buffer trim, previous design

Until the line trim, trim went to the buffer's duty trim. On the real line that trim moved tap 0 only for some tens of cycles, because the three AC-coupled dummy stages in front of tap 0 restore their own duty. Once the line had settled, tap 0's duty was set by the line itself (+1.0 ps at ss with trim held at 0.9 V), and what was left of the trim's effect was small and of the opposite sign. The loop therefore had negative feedback only on its fast path and weak positive feedback at DC, and its trim crept by 0.1 to 1 mV every 20 cycles.

### Results with the buffer trim

Schematic, `signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff -j 1`, the present dcc on the real line with the buffer trim (runs dcc2-final-tt, -ss and -ff). Each cell gives tap0_duty_error_signed_ps, trim_move_mv over the last 20 cycles and settle_cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | +0.62, +0.14, 29 | +2.38, +0.42, 54 | +0.57, +0.10, 23 |
| 50/50 | +0.95, +0.29, 30 | +1.31, +0.28, 37 | +1.64, +0.62, 23 |
| 52/48 | +1.29, +0.55, 30 | +0.27, +0.34, 37 | +2.48, +1.01, 24 |

The row dcc_duty (3 ps) is met at all three corners, with 0.5 to 0.6 ps of margin at ss 48/52 and ff 52/48 against the 1 ps we aimed for. The dcc draws 0.149 mA at tt (0.145 mA at ss, 0.152 mA at ff), and the buffer 0.228 mA. Trim moved only from 0.90 V to between 0.87 and 0.92 V, so these figures are mostly the line's own settled duty. The first 20 to 30 cycles are the line's start. Trim still creeps by 0.1 to 1 mV every 20 cycles in the direction that the DC slope below makes self-reinforcing, so the figures hold for the run but are not a steady state. The same testbench run for 400 cycles at ss with the 48/52 reference (design run of the deck with nsettle=400 and one reference, run dcc2-long-ss, 213 s of CPU) kept tap 0 between +2.2 and +2.4 ps from cycle 40 to cycle 396 while trim crept up by 0.36 mV every 20 cycles. Extrapolating that growth, which we did not simulate, tap 0 would pass 3 ps after roughly another 700 cycles (about 1 us).

The previous dcc (OTA on 40 uA with full-size mirrors, 1.5 pF, 100 kohm first filter resistor) on the same testbench rang on the fast path (runs dcc2-base-tt, -ss and -ff, same command):

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | +2.85, -1.2, 79 | +14.0, -30.0, 79 | +1.00, -1.8, 58 |
| 50/50 | +2.48, -1.9, 79 | +4.16, -21.4, 79 | +1.73, +3.2, 50 |
| 52/48 | +1.78, -1.4, 79 | -2.56, -11.8, 79 | +2.09, +7.6, 50 |

At ss 48/52 tap 0 swung between -323 and +199 ps in the first 20 cycles and was still swinging through +60 ps at the end.

Hold, `signoff sim signoff/kaytap.toml dcc_hold --corner tt|ss|ff -j 1` (runs dcc2-hold-tt, -ss and -ff), integrator held at 0.45 V for 1 ms in standby: droop +0.45 mV at tt, -1.20 mV at ss (105 C) and +0.60 mV at ff, or 0.9, -2.4 and 1.2 pA on the integrator. At the buffer trim's settled slope that is well under 0.1 ps.

Standby and preset recovery, dcc testbench with recovery=1 at tt and the 50/50 reference only (design run of the deck with the three-reference loop cut to one, run dcc2-recovery-tt): tap 0 read +0.98 ps before standby, the integrator drifted by -0.20 mV over the 200 standby cycles, tap 0 ended the 60-cycle run after standby at -3.02 ps (recovery_cycles 59, so it never came within 1 ps of the value before standby) and the run after the preset at +1.04 ps (26 cycles). In this timeline hold stays high until 72 cycles after standby exit, which is through the whole run after standby, so the -3.02 ps is the restarted line with trim held and not the dcc. The recovery was not run at ss and ff.

### Error split on the two-stage front

The figures that started the buffer-trim round came from the previous testbench front (two dummy stages and a bank, no RC loads) and the previous dcc (OTA on 40 uA with full-size mirrors, 1.5 pF): 1.27, 2.37 and 3.27 ps at tt and 4.23 to 5.69 ps at ss for the 48/52, 50/50 and 52/48 references, with trim still moving by up to 14 mV. We reran that deck for 240 cycles with a per-cycle printout of tap 0's error, the limiter output's crossing duty, the mean of o3p minus o3n, the mean of fp minus fn and trim (design runs of a copy of the deck kept outside the repository, tt and ss, one duty a run).

| Reference | tt, 80 cycles | tt, settled | ss, 80 cycles | ss, settled |
|---|---|---|---|---|
| 48/52 | +1.27 | +1.3 (trim 0.863 V) | +4.22 | +1.3 (0.859 V) |
| 50/50 | +2.37 | +1.6 (0.924 V) | +5.69 | +1.5 (0.905 V) |
| 52/48 | +3.27 | +2.0 (1.007 V, still creeping) | +4.32 | +1.8 (0.964 V, still creeping) |

So the unsettled part was -0.0, +0.8 and +1.3 ps at tt and +2.9, +4.2 and +2.5 ps at ss, where the loop still rang with a period of about 45 cycles. The settled part rose with trim by about 0.7 ps over 144 mV at tt, which puts the OTA's DC gain near 200. The settled 50/50 figure splits as follows (mean of cycles 180 to 195 of a 200-cycle run).

| Part | tt | ss |
|---|---|---|
| OTA balance point, mean of fp minus fn at 1 mV per ps | +1.7 | +1.9 |
| filtered mean against the limiter's crossing duty | +0.6 | +0.4 |
| limiter output against tap 0's crossings (sensing point) | -0.7 | -0.7 |
| tap 0, settled | +1.6 | +1.6 |

The OTA part came from the drain voltages of its mirrors with trim near 0.9 V and its finite gain. The limiter kept its output high about 0.7 ps longer than tap 0.

### Trim authority through the real line

The real delay_line puts three AC-coupled dummy stages with tap-like RC loads in front of tap 0, and each of them pulls its output back toward its own duty, over some tens of cycles. We first held trim with a source and stepped it every 14 cycles, reading the duty at the buffer output, at both dummy outputs and at tap 0 in the 10th cycle of each step (50/50 reference, design runs of a sweep deck kept outside the repository). Those tap 0 readings are therefore transients of the steps.

| trim (V) | buffer (ps) | first dummy (ps) | second dummy (ps) | tap 0, tt (ps) | tap 0, ss (ps) | tap 0, ff (ps) |
|---|---|---|---|---|---|---|
| 0.70 | +139 | +260 | +53 | +4.5 | +37.6 | +4.4 |
| 0.80 | +71 | +133 | +21 | +9.7 | +39.4 | +7.7 |
| 0.90 | +10 | +18 | -4 | +8.1 | +28.2 | +7.2 |
| 1.00 | -32 | -61 | -19 | +5.1 | +18.8 | +3.4 |
| 1.20 | -73 | -137 | -32 | +2.3 | +7.8 | +2.2 |

The columns other than tap 0 are at tt. Held for 200 cycles from the start instead, trim gave the settled tap 0 below (ss, 50/50, one design run a value, tap 0 steady from about cycle 50 on).

| trim held at (V) | tap 0 from cycle 60 on, ss (ps) |
|---|---|
| 0.7 | -6.3 |
| 0.9 | +1.0 |
| 1.2 | +4.7 |

So the buffer's duty reaches tap 0 only for a while, and the settled slope is +36 to +12 ps/V, the opposite sign of the fast response. The reference duty is lost the same way. The previous dcc, with sixteen times the output current and 1.5 pF, rang on the fast path on the real line (see the results), and the present one keeps the fast loop slow enough, but no sizing of the dcc gives the DC loop the right sign.

### Runs of the buffer-trim round

All runs are of the schematic (no layout exists), one ngspice thread each. Design runs use copies of the testbench decks with the corner models of signoff and are kept outside the repository.

| Run | Command or deck | Corners | CPU a run |
|---|---|---|---|
| present dcc, real line | `signoff sim signoff/kaytap.toml dcc --corner X -j 1` | tt, ss, ff | 140, 159, 228 s |
| previous dcc, real line | the same, before the dcc change | tt, ss, ff | 119, 113, 170 s |
| hold | `signoff sim signoff/kaytap.toml dcc_hold --corner X -j 1` | tt, ss, ff | 1.5 to 1.9 s |
| standby and preset recovery | dcc testbench with recovery=1, 50/50 only | tt | 260 s |
| error split, two-stage front | previous testbench and dcc, 240 cycles, one reference a run | tt, ss | 72 to 93 s |
| trim steps, real line | 13 steps of 14 cycles, one reference a run | tt (three references), ss, ff | 72 to 132 s |
| trim held, real line | 200 cycles at 0.7, 0.9 and 1.2 V | ss | 127 to 154 s |
| present dcc, real line, 400 cycles | dcc testbench, 48/52 only | ss | 213 s |
| line trim steps | 13 steps of 5 mV | tt, ss, ff | 91 to 130 s |
| dcc variants on the line trim | 80 cycles, one reference a run, eight variants | ss, ff | 42 to 131 s |
| line trim, full testbench | three references, with and without the follower | tt, ss, ff | 131 to 216 s |

### Tap 0's duty error of the first dcc

The previous dcc low-passed tap0p and tap0n (90 kohm and 0.2 pF a side) and nulled the difference of their means with a 5 pF integrator, a loop time constant of about 120 ns. Its 20.3 ps on tap 0 in the loop run splits into the parts below.

| Part | Size | Source |
|---|---|---|
| Waveform shape: crossing duty where the mean of tap0p minus tap0n is zero | +3.0 ps | dcc bench with tap 0's real loads, tt, first run of the new testbench, whose trim wandered from 0.90 to 1.29 V, fit of crossing error against mean over 17 windows of 5 cycles (4.2 ps per mV, means from -9.3 to -6.8 mV, so the zero point is extrapolated) |
| Mean left by a loop that had not settled | 5.6 mV of mean, the remaining 17 ps | loop bench, tt, 220 cycles (trim still rising 2.7 mV over the last 20 cycles) |
| Systematic OTA offset | 0.14 mV, about 0.6 ps | operating point at 0.9 V of trim |

So even a settled loop of that kind would have left about 3 ps from the shape of tap 0 alone. Sensing ref_c instead does not work either, because the converter holds its own output duty (see the failure notes): in the bench ref_c was 74 ps short of T/2 high while tap 0 was 26 ps short.
