# kaytap

kaytap is a multiphase delay-locked loop for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It clocks a four-way time-interleaved ADC whose sub-converters each sample at 622 MHz. A four-stage differential line is locked to half the reference period, which gives eight phases 45 degrees apart, and four phase interpolators place the sampling clocks at 0, 90, 180 and 270 degrees. Standby gates the line and holds the filter voltage and every code for a fast relock.

The line stage is the swing-limited cell with diode-connected PMOS loads of the interpolating ring described in "Low Phase Noise Voltage-Controlled Oscillator" (Dai, 1997), sections 4 to 6. Every tail current in the line is a vctl-set share of one beta-multiplier current in which I times mu_p is constant (that report's equations 12 to 14), so a stage's delay follows R times C rather than MOS mobility, and the line holds its delay over temperature at a fixed vctl.

```
ref -> ref_buffer ---------------> 3 dummy stages -tap0-> stage1 -tap1-> stage2 -tap2-> stage3 -tap3-> stage4 -tap4-> end load
                                         |                                       |                              |
                                     converter                               converter                      converter
                                         |                                       |                              |
                          ref_c (tap 0) -+--> pfd <---------------------------------------------- fb_c (tap 4 inverted)
                                         |     |                                 |
                                         |  charge_pump -> vctl (loop_filter) -> replica_bias -> vbn (every line tail)
                                         |                  |                    |
                                         |             vctl_monitor         lock_sampler
bias_core -> pb for every block
taps 0..3 and complements -> 4 x interpolator -> 4 x output_buffer -> clk_sample[3:0]
ref_buffer -> divider (/8) -> clk_div
tap 0 -> dcc -> gate bias of the last dummy stage (trimp, trimn)
```

The PFD compares tap 0 with the inverted tap 4 through identical converters, so at lock the inverted tap 4 rises with the next reference edge and the line delay D is half a period (804 ps at 622 MHz). An arming flop on the falling edge of ref_c makes sure that the first edges the PFD sees after pfd_en are a true pair. The pump steers its currents between vctl and a dummy node held at vctl, and an amplifier matches the down current to the up current at the actual vctl. Four bands of switched MIM load (band 0 fastest) cover 450 to 800 MHz over corners.

## Results

The datasheet (doc/datasheet.md) gives the pins, modes, registers and these figures with the run and source of each, and the plots.

The rows of signoff/kaytap.toml come from the schematic: transistors with junction areas and estimated wire loads, the delay line included. The line is drawn (layout/delay_line.py), and the figures of the drawn line at the end of the table come from its capacitance extraction, but the models configuration does not simulate that extraction yet, because on it the line misses the fastest reference at ss (below). The rows come from `.ci/run` on a clean clone of commit 56bc1f2 (`signoff run signoff/kaytap.toml`, every bench at tt, ss and ff, the model at 105 C for relock), run on the design machine with 8 cores, with standby gated and the divider's clock stopped in standby. The block notes in `doc/` name the single-bench runs behind each design step.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest reference (MHz) | 228.7 | 196.1 | 273.5 | 450 or less | line bench |
| Highest reference (MHz) | 1103.4 | 884.6 | 1307.3 | 800 or more | line bench |
| Least band overlap (%) | 29.5 | 20.0 | 41.1 | 10 or more | line bench |
| Tap swing spread at 622 MHz (%) | 1.94 | 3.34 | 1.72 | 5 (own row) | line bench |
| Stage delay spread at 622 MHz (ps) | 0.78 | 1.39 | 1.90 | 3 (own row) | line bench |
| PFD reset pulse (ps) | 119.6 | 145.3 | 95.6 | 250 (own row) | pump bench |
| Pump up/down mismatch (%) | 0.232 | 0.676 | 0.036 | 2 (own row) | pump bench |
| PFD and pump null skew (ps) | 1.38 | 0.16 | 1.89 | 3 (own row) | pump bench |
| Held filter droop over 1 ms at 105 C (mV) | 3.25 | 2.95 | 3.59 | 125 (own row) | hold bench |
| Lock window half-width t_w (ps) | 84 | 112 | 65.6 | 25 or more (own row) | sampler bench |
| Tap 0 duty error, worst of 48/52, 50/50, 52/48 (ps) | 0.60 | 0.74 | 1.93 | 3 (own row) | dcc bench |
| Loop bandwidth at 622 MHz (MHz) | 5.15 | 3.93 | 6.46 | 2 to 15 | model bench |
| Relock after 1 ms of standby at 105 C (ns) | 152.7 | 152.7 | 152.7 | 1000 | model bench (the exit waits, the divider's restart and the pin's synchroniser) |
| Relock on transistors at 105 C, worst of pfd_en at 0.10, 0.45, 0.80 T (ns) | 172.6 | 180.8 | 172.6 | 1000 | loop_standby deck outside CI, runs relock-C-P (Closed loop, Standby exit) |
| Closed loop locked | 1 | 1 | 1 | 1 | loop bench |
| Static phase error (ps) | 1.11 | 9.92 | 0.05 | 25 | loop bench |
| Model against transistor loop, decay from the start (%) | 4.14 | 7.14 | 6.37 | 20 | loop bench |
| Sampling clock spacing off T/4 at code 8 (ps) | 0.83 | 5.46 | 1.23 | 12.6 (own row) | loop bench |
| Active power, four outputs loaded (mW) | 12.02 | | | 14 at tt | loop bench |
| Standby power with the reference running (uW) | 68.32 (IP 68.32, logic 0.0022) | | | 150 at tt | standby bench; the logic's share from the flow's power report at tt, clock stopped (run flow-make2) |
| Added random jitter at a sampling output, 10 kHz to 311 MHz (ps rms, estimate) | 2.25 | 2.58 (4.19 from kicks) | 2.57 | 2 | noise bench, runs noise4-tt, noise4-ss, noise5-ff: each node's own thermal noise over its slope, with the loop's transfer; at ss 4.19 ps from the impulse sensitivities of charge kicks outside CI (runs kicks3-ss, kicks3-ss-fill); unmet after three attempts, pending (Noise budget) |
| Supply ripple, 20 mV at 10 MHz, clk_sample2 edges against n T (ps pp) | 21.60 | 30.77 | 14.75 | 5, stretch | ripple bench: tap 0 moves by 24 to 32 ps; unmet, pending (Closed loop, Supply ripple) |
| Interpolator DNL (LSB) | 0.12 | 0.21 | 0.11 | 0.5 | pi bench |
| Logic cases, failures (listed misses) | 24, 0 (0) | 24, 0 (0) | 24, 0 (0) | 6 or more, 0 | logic bench on the three parameter sets (no corner) |
| Unknown output bits after reset | 0 | | | 0 | reset bench (no corner) |
| Logic flow: violations, worst setup and hold slack over slow and fast (ns) | 0, 1.376, 0.184 | | | 0, 0 or more, 0 or more | flow bench (no corner), routed layout of the stock flow at 8 ns |
| Tap spacing under mismatch, 30 samples, extracted line (ps) | 7.1 to 59.1, 27 outside (pending) | | | 10 | taps bench, signoff/line.toml |
| Drawn line: DRC errors in Magic and KLayout, LVS | 0, 0, match | | | 0, match | signoff/line.toml |
| Drawn line: area (um2) | 27477 (255.1 x 107.7 um) | | | | signoff/line.toml |
| Drawn line: vss resistance, worst pair of tails (ohm) | 0.252 | | | 0.3 (design review M3) | make layout |
| Drawn line: capacitance on each tap, p / n (fF) | 31.9 / 34.0 | | | | extraction, layout/tap_caps.py |
| Extracted line: highest reference (MHz) | 816.2 | 660.7 | 949.6 | 800 or more | line bench on the extraction, runs x0-line-*, pending |
| Extracted line: lowest reference (MHz), least band overlap (%) | 190.0, 39.3 | 164.1, 25.3 | 231.6, 43.5 | 450 or less, 10 or more | same runs |
| Extracted line: tap swing (%), stage delay (ps) spreads | 2.09, 1.25 | 1.44, 1.41 | 1.36, 1.55 | 5, 3 | same runs |

Tap spacing under mismatch was unmet on the schematic (the 30 fixed-seed samples read 5.78 to 90.4 ps against 10 ps, 29 of them outside, in the clean-clone run of commit aeec0fc), and it now runs on the extracted line, where its 30 samples read 11.3 to 48.4 ps, all outside, in the run of commit ce2ef31 and 7.1 to 59.1 ps, 27 outside, in that of commit f300cda (and the same in that of commit 56bc1f2), whose line has two more devices (the foot switches under the replica's dividers); what moved the samples between the two runs was not split, and the cause of the misses is the same, the taps' DC offset; signoff/pending keeps the figure, the split and the three attempts (Delay line, Mismatch). On its extraction the line is 25 to 35% slower at the top of band 0 and reaches only 660.7 MHz at ss. The 192 ps lost there split into 110 ps on the stage outputs, 64 ps on the gate nodes and 11 ps on the tails, and neither the redrawn tap wiring nor more current nor a sharper steering pair won it back (failure note delay_line-drawn-band0-top-ss). The loop bench was run once at each corner on the extracted line, with the other blocks on their schematics, outside CI (runs xloop-tt, xloop-ss and xloop-ff). It locked at tt and ff, with 2.26 ps of static phase error at both and 0.91 and 1.88 ps of sampling clock spacing error, but at ss the model's fit gave no start, and from the bench's own start 139.7 ps from lock the loop had not locked after 147 cycles (failure note loop-drawn-line-ss-no-lock). The ss and ff benches took 2036 and 2030 s of CPU, past 30 minutes, so they need the two-run form before the extracted line goes into CI (signoff/pending, layout_delay_line). Taking vbn's 30 fF wire estimate out of the schematic (vbn is now inside the drawn cell) moved the stage delay spread from 1.04, 1.69 and 2.35 ps to 0.77, 1.36 and 1.91 ps and the other rows by little. The static phase error at ss read 4.82 ps in the clean-clone run of commit 28c74a5, 11.15 ps in that of commit cae1faa (168 cycles) and 10.65 ps here (150 cycles), with the loop at rest in band 0 each time; the cause of the difference between the first two was not split. The closed run is now 130 cycles at tt and ff and 150 at ss (Loop, CPU time), so tt's static phase error is read a little earlier on its slow approach (0.89 ps against 0.30 ps at 168 cycles).

## Time

| Item | Figure |
|---|---|
| CI on 8 cores, clean clone of commit 0be944a, empty HOME | 65 min 52 s of wall time and 28367 s of CPU (7.88 CPU-hours, user plus system from `/usr/bin/time`), past the 60 minutes (pending ci_time); memory peak 18.8 of 23.5 GB (read every 30 s). pytest 535 tests in 23 s; signoff/kaytap.toml spec 3377 s and faults 543 s (three faults), ended at 65 min 52 s; signoff/line.toml drc 138 s, lvs 52 s, pex 43 s, spec 3517 s and faults 6 s. Every row as in the run of commit 1d58723, with the ripple bench's 21.60, 30.77 and 14.75 ps in 1675, 1579 and 1677 s of CPU; its runs start about 25 minutes in, as signoff follows the order of the limits' rows, and set the wall time. This machine ran the same benches slower: the loop bench took 1173, 1276 and 1567 s, the noise bench 584, 449 and 1145 s |
| CI on 8 cores, clean clone of commit 1d58723, empty HOME | 37 min 51 s of wall time and 16837 s of CPU (4.68 CPU-hours, user plus system from `/usr/bin/time`), within 60 minutes; memory peak 19.2 of 23.5 GB (read every 30 s). pytest 504 tests in 11 s; signoff/kaytap.toml spec 1453 s and faults 445 s (three faults, the filter's preset polarity among them), ended at 31 min 56 s; signoff/line.toml drc 109 s, lvs 30 s, pex 22 s, spec 2248 s and faults 6 s. Every row as in the run of commit feb568a, with the noise bench's 2.25, 2.58 and 2.57 ps in 464, 355 and 817 s of CPU at tt, ss and ff; the loop bench took 843, 935 and 1110 s |
| CI on 8 cores, clean clone of commit feb568a, empty HOME | 37 min 54 s of wall time and 15969 s of CPU (4.44 CPU-hours, user plus system from `/usr/bin/time`), within 60 minutes; memory peak 18.9 of 23.5 GB (read every 30 s, a few single-thread design runs beside it at nice 10). pytest 469 tests in 10 s; signoff/kaytap.toml spec 1375 s and faults 326 s, ended at 28 min 38 s; signoff/line.toml (nice 10, six samples at a time) drc 117 s, lvs 44 s, pex 36 s, spec 2252 s and faults 5 s, ended at 37 min 54 s. Every row read as in the run of commit 56bc1f2 |
| CI on 8 cores, clean clone of commit ce2ef31, empty HOME, on the same machine right after it | 56 min 37 s of wall time and 23777 s of CPU (6.60 CPU-hours), memory peak 22.3 GB with up to three noise bench runs beside it in its last ten minutes. Commit feb568a, with the flow and standby benches in, took 67 % of its CPU and 67 % of its wall time on this machine |
| CI on 8 cores, clean clone of commit 56bc1f2, empty HOME | 74 min 55 s of wall time and 33453 s of CPU (9.29 CPU-hours, user plus system from `/usr/bin/time`), against 60 minutes allowed, so both miss (pending ci_time); memory peak 17.6 of 23.5 GB (read every 30 s). pytest 469 tests in 22 s; signoff/kaytap.toml spec 3060 s and faults 700 s, ended at 63 min 14 s; signoff/line.toml (nice 10, six samples at a time) drc 231 s, lvs 74 s, pex 63 s, spec 4447 s and faults 14 s, ended at 74 min 55 s. This machine runs the same decks more slowly than the one that ran commit f300cda, so the two totals do not compare directly (below) |
| CI on 8 cores, clean clone of commit f300cda, empty HOME (earlier run, another machine) | 66 min 22 s of wall time and 28872 s of CPU (8.02 CPU-hours, user plus system from `/usr/bin/time`), against 60 minutes allowed, so both miss (pending ci_time); memory peak 20.6 of 23.5 GB (read every 30 s). pytest 469 tests in 16 s; signoff/kaytap.toml spec 2332 s and faults 582 s, ended at 48 min 34 s; signoff/line.toml (nice 10, six samples at a time) drc 149 s, lvs 56 s, pex 46 s, spec 3948 s and faults 9 s, ended at 65 min 57 s, the last 17 minutes with two cores idle |
| CI on 8 cores, clean clone of commit ce2ef31, empty HOME (earlier run) | 49 min 6 s of wall time and 21635 s of CPU (6.01 CPU-hours, user plus system from `/usr/bin/time`), against 60 minutes allowed. pytest 322 tests in 16 s; `make layout` a few seconds; signoff/kaytap.toml spec 1755 s and faults 610 s, ended at about 40 min; signoff/line.toml (side by side, nice 10, at most six runs at a time) drc 160 s, lvs 56 s, pex 47 s, spec 2914 s and faults 7 s, ended at about 49 min |
| Loop bench, tt, ss, ff | 864, 971 and 1168 s of CPU in the CI run of commit feb568a (model fit 199, 231 and 442 s, closed run 665, 739 and 725 s), within 30 CPU minutes at every corner; 1823, 2059 and 2442 s in that of commit 56bc1f2 on the slower machine, and 1336, 1520 and 1902 s for commit ce2ef31 on the machine of feb568a |
| Model bench, tt, ss, ff at 27 C; at 105 C | 178, 185 and 317 s of CPU; 172, 174 and 172 s; and 185, 184 and 322 s for the planted pump fault's three runs, in the CI run of commit feb568a (391, 432 and 787 s; 433, 473 and 438 s in that of commit 56bc1f2) |
| Line bench, tt, ss, ff | 597, 534 and 1082 s (1071, 1090 and 2151 s in the run of commit 56bc1f2) |
| Pi bench, tt, ss, ff | 397, 282 and 651 s (806, 618 and 1327 s) |
| Pump bench, tt, ss, ff | 132, 126 and 140 s (209, 264 and 292 s) |
| dcc bench, tt, ss, ff | 168, 157 and 200 s (477, 450 and 593 s) |
| Sampler bench, tt, ss, ff | 132, 113 and 121 s (407, 456 and 414 s) |
| Hold bench, logic bench, reset bench | 10, 8 and 11 s; 58 s of CPU for the three parameter sets (64 s for the planted logic fault); about 1 s, in the run of commit feb568a. The planted filter fault reruns the hold bench at its three corners, about 10 s each (runs fhold-tt, -ss, -ff) |
| Standby bench, tt | 220 s of CPU in the CI run of commit feb568a (394 s in that of commit 56bc1f2); it runs at tt only, where its row is judged |
| Flow bench | 164 s of CPU in the CI run of commit feb568a (450 s in that of commit 56bc1f2) |
| Ripple bench, tt, ss, ff | 1675, 1579 and 1677 s of CPU in the CI run of commit 0be944a, 238 cycles from the recorded rest points, within 30 CPU minutes with 7 % to spare at ff; 1657 s at ff in run ripple3-ff; the first runs, with the lock passes and 263 cycles, took 2008, 1807 and 2457 s (runs ripple2-tt, -ss, -ff), which is why the bench now starts from recorded rest points |
| Noise bench's charge kicks, at ss outside CI | 8060 s of CPU in ten transients of 538 to 975 s each (runs kicks3-ss and kicks3-ss-fill), after 1334 and 588 s for the second try (runs kicks-ss and kicks-ss-downstream) |
| Standby exit on transistors, outside CI | 1031 to 1310 s of CPU a run, nine runs of 215 cycles at 10 ps (runs relock-C-P) |
| Taps bench on the extracted line, 30 samples | 189 to 283 s of wall time a sample (samples 7 to 30) in the CI run of commit feb568a; samples 1 to 6 started beside the kaytap runs at the lower priority and took about 1340 s of wall time each, mostly waiting for cores. Eight samples side by side with nothing else running took 1580 s of CPU, about 198 s a sample (run taps64-tt) |

The loop, model, standby, flow and logic figures are CPU times that the benches print. The other bench times are wall times of one-thread runs taken from their run folders (from the deck's writing to the log's last change), with up to eight runs of each configuration beside each other, so they approximate CPU; the first six taps samples are the exception, as they waited. Every figure is from the CI run of commit feb568a unless another run is named.

The clean-clone runs of commits feb568a and ce2ef31 ran one after the other on one machine, so their totals compare: 15969 against 23777 s of CPU, 67 %, with the flow and standby benches in, and every row of commit feb568a read as in the run of commit 56bc1f2 (the worst-corner figures are the same to their printed digits). The same design took 33453 s in the run of commit 56bc1f2 on another machine, 2.1 times as much, which shows how far the machines that these runs land on differ; a total from one machine is only compared here with a total from the same machine. On 2 cores the 4.44 CPU-hours of commit feb568a would take about 133 minutes, past the 120-minute hard limit, so ci_time stays pending until CI takes 3 CPU-hours or less. The noise bench came after these runs: in the run of commit 1d58723 it took 464, 355 and 817 s at tt, ss and ff, and CI took 4.68 CPU-hours.

The CI run of commit 56bc1f2 is the first with KLU in place of Sparse in the line, taps, loop, model, pi, dcc and pump decks, with the line, pi, dcc and pump testbenches set by alter in place of alterparam and a reset before each run, and with the loop's closed run keeping only the vectors that it writes. Every row read the same as in the run of commit f300cda or moved in its last digits (the interpolator's DNL by 0.003 LSB at tt, the model's agreement with the loop by 0.12 % at tt, the loop bandwidth by 0.03 MHz at tt, the least band overlap by 0.2 % at ff). On this machine, one bench at tt beside up to seven other runs, as the whole `signoff sim` command's user and system time, the changed decks took: line 1080 s against 1254 s (runs new-line-tt and base-line-tt), pi 575 or 802 s against 985 s (runs new-pi2-tt and new-pi-tt against base-pi-tt), pump 265 s against 387 s (new-pump-tt, base-pump-tt), dcc 498 s against 571 s (new-dcc-tt, base-dcc-tt) and two taps samples 764 s against 1038 s with the same figures (new-taps2, base-taps2). KLU in the loop's closed deck took 13 % less CPU and in the model's line run about 20 to 33 % less in earlier tests. The lock sampler took 4 % more with KLU (runs new-sampler2-tt and base-sampler2-tt) and stays on Sparse, and so does the standby deck, which stalled with KLU (failure note standby-klu-stall). Scaled by these ratios, commit c2c2600 (the design before these changes) would take about 41100 to 43500 s of CPU on this machine, so this run takes 77 to 81 % of it; applied to the 28872 s of commit f300cda, that would be about 6.2 to 6.5 CPU-hours on the earlier machine, against the 6.0 CPU-hours of commit ce2ef31. That is an estimate from single-bench runs, not a CI run of the old design on this machine. This machine runs the same decks more slowly: the taps samples 7 to 30 took 345 to 478 s with KLU against 272 to 364 s with Sparse in the run of commit f300cda, and the loop took 1823 s at tt with KLU against 1808 s, so the two CI totals are not a like-for-like comparison. On 2 cores this run's CPU would take about 280 minutes here, and about 190 minutes at the estimate for the earlier machine, both past the 120-minute hard limit. The line's samples now run on its extraction, which holds a device for every finger, and each holds about 1.26 GB; the first clean-clone run of this form (commit aee9421) lost the ss loop run to the machine's memory (failure note ci-taps-samples-out-of-memory), so signoff/line.toml now runs at most six at a time. In the green run the machine's used memory peaked at 21.1 of 23.5 GB (read every 30 s), with the three loop runs at up to 2.4 GB each, so a machine with less memory needs fewer samples at a time. With the slower samples of the extraction and the cap, CI took 49 minutes, against about 40 in the runs of commits aeec0fc and 71ba19d, whose taps samples ran on the schematic. On this machine a bench run beside seven others takes about 1.2 to 1.9 times the CPU that it takes alone (a taps sample took about 185 s with four samples side by side, run taps-step20-tt, and up to 270 s in CI beside seven more), so figures vary with the load. Against the clean-clone run of commit cae1faa (66 min 7 s, 26111 s of CPU, the two configurations one after the other) the taps bench now steps at 20 ps (Delay line, Mismatch), the loop's closed run is 130 cycles at tt and 150 at ss, and the two configurations run side by side. The earlier clean-clone run of commit acd3d02 (42 min 9 s, 19549 s of CPU) ran the taps samples with a 20-minute guard, and the first eight were stopped unfinished (failure note ci-taps-samples-starved). A later clean-clone run of commit 71ba19d, whose change from aeec0fc is in comments and docs only, took 41 min 16 s and 19289 s of CPU with every row's figure the same; there the loop bench took 1197, 1443 and 1614 s at tt, ss and ff (closed runs 888, 1094 and 995 s) and taps samples 9 to 30 took 197 to 317 s each.

## Running

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages and runs `signoff run signoff/kaytap.toml`: every transistor bench at tt, ss and ff, the model, the logic and reset benches and the planted faults |
| `make test` | installs the Python packages and runs the tests of the measurement code, the model and the logic (pytest, with cocotb and Icarus) |

`.ci/run` installs the Debian packages that it finds missing (ngspice, Icarus Verilog, yosys), runs `make test`, draws the line with `make layout`, prints `signoff/pending` and signs off every configuration: `signoff/kaytap.toml` (kind models) and `signoff/line.toml` (kind analog, the drawn line's DRC, LVS and extraction, and tap spacing on it). The two run side by side, `signoff/line.toml` at a lower priority (nice 10) so that its mismatch samples take the cores that the loop's closed runs leave, and each one's output is printed whole once both have ended (kept in `build/ci/`). Other targets:

| Command | What it does |
|---|---|
| `make model` | the model bench at tt, ss and ff (rows loop_bandwidth and relock) |
| `make rtl` | synthesis of the logic with yosys and read_slang, stopped by a failed check or a latch |
| `make flow` | the logic through the stock OpenROAD flow (flow/run.sh) into build/flow/FLOW_RUN, and flow/logic_power.toml from its power report |
| `make plots` | redraws the PNGs in `doc/plots/` from bench data |
| `make layout` | draws the line (build/layout/delay_line.gds) and prints its size and the vss resistance between its tails; `make layout_plot` redraws its picture |
| `signoff sim signoff/kaytap.toml BENCH --corner C` | one bench at one corner, while designing |
| `signoff sim benches/crossings/crossings.toml BENCH --corner C` | one bench at a crossing outside the three corners (doc/crossings.md) |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Icarus Verilog, yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (not packaged in Debian, so .ci/run stops where it is missing) and the SKY130 PDK under `$PDK_ROOT`. signoff judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something outside it failed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and the top level `kaytap` |
| `rtl/` | the logic in SystemVerilog: sequencer, band search, lock detection, standby and registers |
| `layout/` | the klayout.db script that draws the delay line, and its plot |
| `benches/` | ngspice testbenches; `benches/behavioural/` holds the behavioural loop, which no product file includes |
| `kaytap/` | the sampled loop model, the measurement code of the loop, model and logic benches, and the plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, failure notes and plots |
