# Sampled loop model

The model in `kaytap/model.py` follows the loop one reference cycle at a time. Its state is vctl, the bias voltage that the line follows, the band, the PFD's pairing, the dcc's duty error on tap 0, the lock sampler's sticky flag and the temperature. The logic's cocotb bench closes the RTL around it on a parameter set for each of tt, ss and ff, written from recorded runs (Logic, Logic bench), and bench `model` fits it to the blocks at each corner and prints the two rows that the specification gives the model, loop_bandwidth and relock.

## Equations

The line delay error of cycle n is e[n] = D(vctl[n], band) - T/2, where D comes from the band's measured delay curve, interpolated between the measured points and held at the end values outside them. The PFD sees e[n] plus the dcc's duty error d[n], because the loop locks D to T minus the high time of tap 0. With the PFD armed and the pump not in hold, the up and dn pulses are

    t_up = max(phi, 0) + t_rst        t_dn = max(-phi, 0) + t_rst

where phi is the seen error with the PFD's pairing applied (below) and t_rst is the PFD's both-on reset time. vctl then moves by

    vctl[n+1] = vctl[n] + (g (I_up max(phi, 0) - I_dn max(-phi, 0)) + (I_up - I_dn) t_rst) / C - I_leak T / C

which is (I_up t_up - I_dn t_dn) / C with the skew's part scaled by g. The factor g is the pump gain over the DC current: the charge a cycle that one more ps of input skew moves, measured through the real PFD at the nominal code, over the mean of that code's up and down currents. The switching edges move charge of their own, which grows with the pulse, so g is about 1.4 and not 1 (below). The line's delay does not follow vctl at once. The replica's amplifier sets the stages' bias vbn, which settles after a vctl step with a time constant tau_b of 2.8 to 4.1 reference cycles (5.1 ns at tt, 6.6 ns at ss, 4.5 ns at ff in the model bench's line runs), so the model reads the curve at a bias voltage that follows vctl:

    v_b[n+1] = v_b[n] + (1 - exp(-T / tau_b)) (vctl[n+1] - v_b[n])        e[n] = D(v_b[n], band) - T/2

A slow line (e > 0) gets up pulses, a higher vctl and a shorter delay, because K_DL = dD/dvctl is negative. Near lock each cycle removes the share a = g I_cp |K_DL| / C of the error, with I_cp the mean of the up and down currents of the pump code, so e[n] = e[0] (1 - a)^n and the bandwidth is a f_ref / 2 pi.

| Part | Model |
|---|---|
| PFD arming | A release arms on the next falling edge of ref_c. With fb_c arriving p = e mod T after a ref_c edge, the first pair is taken as phi = p when p lies before the falling edge, else phi = p - T. The second case is a line longer than T, which pumps the wrong way. A parameter (arm_on_falling_edge off) arms at the release itself, which reproduces the wrong pair of the early PFD. |
| PFD pairing | Kept from cycle to cycle. A phase past a whole period slips one cycle. |
| Dead zone | Errors below dead_zone_s give no pulse (zero for the tristate PFD with its reset pulse). |
| Preset | Sets vctl to the preset level (0.62 vdd). |
| Hold | No pump current; the leakage still acts. |
| dcc | On line_en rising, tap 0 starts with the duty error dcc_step_s, which decays with dcc_tau_s. The trim is held in standby, so the step is small. Both are typical figures at every corner (next section). |
| Lock sampler | early when the seen error is negative; outside set when it exceeds t_w and held until outside_clear; harmonic when the line delay exceeds T. |
| Monitor | vctl_high above the high trip, vctl_low below the low trip; with search high the inner pair applies. |
| Period | A band may carry the period it was read at and a period slope s, and then gives D + s (T - T_read) at a period T, because the stages' input coupling makes the delay follow the period. The logic's parameter sets use it. Bench `model` reads its curves at 622 MHz and leaves s at 0. |
| Temperature | The delay scales with the line's drift at a fixed vctl at tt, a quadratic through three points, relative to the temperature at which the curves were measured. The points are 826 ps at -40 C, 804 ps at 27 C and 813 ps at 105 C, from an early line. The line before commit 1fc0d18 read 806.4, 804.6 and 817.8 ps there (Delay line, Temperature), which the logic's parameter sets carry and bench `model` does not yet. |
| Logic timing | The interface constants of the logic (preset 4, settle 50, lock 16, loss 2 reads, exit 8 and hold release 1 clk_div cycles, 8 reference cycles each). |

## Parameters and where they come from

| Parameter | Source |
|---|---|
| bands (D against vctl) | bench `model`, line levels at 622 MHz in band 0 and the lock band at the corner (every band at fixed levels only in a record run) |
| pump_up_a, pump_dn_a (per code) | bench `model`, pump deck with vctl held at the lock point |
| pump_gain_a (g times I_cp), reset_s | bench `model`, PFD and pump at the nominal code with fb_c 20 ps after and 20 ps before ref_c, each PFD input driven as the converters drive it, charge over two cycles; the reset time from the same run |
| line_tau_s (tau_b) | bench `model`, vbn's settling after the vctl steps of 20 to 150 mV within the lock band in the line run, averaged over each period, one exponential fitted from 80% to 5% of the step, the median of the steps |
| capacitance_f | bench `model`, a 2 ns up pulse into the filter through an ammeter, charge over the vctl step |
| droop_v, leakage_a | the hold bench's deck (benches/hold.sp) at the run's temperature, 1 ms |
| trips | bench `model`, the monitor with vctl ramped up and back down |
| window_s | the lock sampler bench (84 ps at tt), not fitted, so every corner uses the tt figure |
| dcc_step_s, dcc_tau_s | the dcc bench at tt (trim step of 2.7 mV on entering standby, about 2 ps; loop time constant about 120 ns), not fitted, so the relock row never sees the held trim's drift at other corners (up to -2.4 mV at ff, 1.71 V and 105 C, about +25 ps of tap 0; Design review, M7) |
| drift | the line_temp bench at tt on an earlier line, fixed in the code (Equations, Temperature) |

## Bench `model`

`python3 -m kaytap.modelbench` runs under signoff with the corner's header and every block's netlist. It makes four ngspice runs.

1. `benches/model_line.sp`, one run in ngspice's pipe mode: the line, its bias, the reference path and the top level's tap loads at 622 MHz. The bench stops the transient, sets the band and vctl with `alter` and resumes, so every level is placed from the readings before it. The line's delay follows the reference period through its stages' coupling (band 1 at ff and 105 C read 855 ps at 450 MHz and 742 ps at 622 MHz at one vctl), so every level of the fit is read at 622 MHz. The levels go as follows.

    | Level | Band | vctl | Held |
    |---|---|---|---|
    | fast end | 0 | 0.60 vdd, from the operating point | 6 cycles |
    | slow end | 0 | 0.36 vdd, just below the nominal low trip | 12 cycles |
    | first lock-band level | 0 where the slow end reads T/2 or more, else 1 | 100 mV above the predicted lock point | 8 cycles |
    | pair | lock band | 40 mV either side of the lock point that the first level gives, the faster one first | 12 to 18 cycles |
    | slow side | lock band | where the loop's start lies, only in the loop bench's fit and only if the pair does not reach 65 ps slow, along the slope of the curve's slowest segment, aimed 8 ps further | 12 to 18 cycles (6 to 18 after a step of 20 mV or less), up to three levels |

    Each level is held for the cycles in the table and then read over five more. A pair or slow-side level that has not settled (its last two read cycles more than 1 ps from its first two, and more than half their spread) is held two cycles longer at a time, up to 18 cycles after a small step and 22 after a large one, where the usual 5 ps test of the line readings below decides. The two band 0 levels and the first lock-band level are read once after their cycles. Their mean delay places the next level even where it has not settled, and only a settled reading of band 0 enters its curve. The first lock-band level places the pair and is left out of the curve. Both pair levels are then reached from the fast side. After a step of 80 mV the line still creeps by about 0.4 ps a cycle after 12 cycles (tt, 105 C), so a pair reached from opposite sides, or by very unequal steps, reads a slope biased by several percent. A sound pair reading is reused where it lies within 12 mV of a pair level, and a pair that turns out more than 100 mV wide around the lock point is read once more around it. The lock point is predicted from band 0's two readings, with band 1 taken as 1.2 times band 0's delay at one vctl (1.17 to 1.25 in the earlier runs at ss and ff). The first lock-band level then gives the pair's centre along 1.35 times band 0's slope from end to end, as the lock band's slope near lock was 1.2 to 1.5 times that at tt, ss and ff. Where the pair still misses the lock point, it is placed again from every reading of the band, settled or not. The band flattens towards its slow end, so a slow-side level placed along the slope at lock can fall short of 65 ps (at ss one read 61.2 ps, with the loop starting 61.4 ps off lock, and the model had no start for its comparison). The slow-side level is therefore placed along the curve's slowest segment, and another one beyond it where the band still falls short, or the same one again where it has not settled, up to three in all. Band 1 is not read at all where band 0 holds the lock point. A band outside the fit in `--bands` (as in `--bands 0,1,2,3`) makes the run a record run for the logic's parameter sets: every listed band is then read at 0.60, 0.475, 0.41, 0.385 and 0.36 vdd in a run of its own, bands 0 and 1 at 622 MHz, band 1 again at 450 MHz, and bands 2 and 3 at 320 and 240 MHz (Record runs, below). The fit keeps its own curves of bands 0 and 1.
2. `benches/model_pump.sp`: four pumps, one a code, each on its own bias core, with vctl held at the lock point (100 ns up, then 100 ns down, the last 40 ns of each averaged); a pump and the real filter for C; and the monitor, instanced from the ports that the netlist gives it (with the search input at 0 and at 1 where it has one). Its steps may grow to 200 ps, because the deck moves slowly.
3. `benches/model_gain.sp`: two PFDs and pumps at the nominal code on 16 clocks, with fb_c 20 ps late and 20 ps early, each PFD input driven through a converter-like output stage with the lock sampler's inputs as in the pump bench. The charge of two cycles gives the pump gain and the pulses give the reset time. It steps at most 5 ps, which reads the gain within 0.5% of 2 ps steps at tt and ss. The pump deck's 200 ps steps read the gain 6% high at ss and the reset time anywhere from 104 to 119 ps at tt as other cells were added, which is why both moved here.
4. `benches/hold.sp`: the held filter for 1 ms at the run's temperature. The bench takes the hold bench's deck and replaces its own kit and cell includes with the run's.

### Line readings

The delay of a cycle is the mean of the rising delay (tap 0 rising to the next tap 4 rising) and the falling delay. A level is read over its last five whole cycles and gives a point only when every edge pairs soundly: no delay past 0.85 T, rising and falling delays within a quarter period of each other, tap 0 and tap 4 both at the reference period within 10% with no edge lost or added, tap 4 swinging at least 40 mV, and vctl steady within 2 mV. The level must also have settled: the mean delay of its last two read cycles must lie within 5 ps of its first two, or within half the spread of its read cycles where the line wanders by more than that. The spread is kept beside each reading as its uncertainty. A level that fails any of this gives no point and is listed with its reason in `model_curves.txt` beside the run, and counted in line_levels_rejected. Across a band the delay must fall as vctl rises. A curve that turns back is a wrong pair (a delay past a period read as its remainder) or a failed line, and it ends the bench.

The dcc is held during these runs, so its trim keeps its operating-point value and tap 0's duty stays where that value puts it (its error is printed as line_tap0_duty_error_ps). The mean of the rising and falling delays takes that duty error out to first order. The model carries the dcc's own recovery separately (dcc_step_s, dcc_tau_s).

Why the levels must be long was read from waveforms (tt, 27 C, schematic, runs of 50 to 120 cycles with the line deck and extra probes):

| Part | What the waveforms show | Time to settle |
|---|---|---|
| vbn | It follows a vctl step with a time constant of about 6 ns (0.75 to 0.78 of the remaining step is left after each 1.608 ns cycle), with a slower tail at low current, because the replica's output drives its 0.8 pF decoupling and the gates of nine W=48 tails. The delay moves 3.5 ps per mV of vbn in band 0 near 0.7 V. | 20 to 30 ns after a step of 100 to 300 mV, to 1 mV |
| dcc, running | Its trim loop rings with the line's coupling networks after the start and after each step. From the operating point at 0.695 V in band 0 the trim swung from 0.57 to 0.79, 0.67 and 0.78 V over 50 cycles, tap 0's high time from 616 to 947 ps, and tap 4 lost edges at 0.3 V of swing. With the dcc held, tap 0's high time stayed at 805 to 809 ps and the mean delay settled to within 1 ps. | over 80 ns |
| line coupling | Each stage's AC coupling (3.2 ns) turns a duty change into a shift of the next gate's mean, so the rising and falling delays ring against each other by up to 200 ps for tens of ns. Their mean moves by a few ps only. | mean within 2 ps in 5 to 10 cycles |
| low swing | Below about 0.3 V pp at tap 4, and in bands 2 and 3 at their long periods, the mean delay wanders by 10 to 40 ps from cycle to cycle and does not settle further (band 1 at 622 MHz: 15 ps at 0.738 V, 20 ps at 0.63 V). | none; the reading is the mean of five cycles |

The earlier form of the bench read the rising delay alone, with the dcc running, over levels of 10 cycles. On this line that read the dcc's trim and the line's duty ringing, not the delay: band 1 read 945 ps rising against 387 ps falling at the start, the 622 MHz point came out in the wrong band, and tap 0's own interval ran 50 to 67 ps long for six cycles after each step while the dummy stages' delay followed vbn.

It prints bandwidth_mhz (nominal pump code 01) and relock_ns, and the fitted parameters: k_dl_ns_per_v, lock_band, lock_vctl_v, loop_gain, pump_up_ua and pump_dn_ua (code 01) with pump_up_ua_N and pump_dn_ua_N for every code, reset_ps, filter_pf, droop_mv, leak_na, the four trips, each band's delay at the outer trips where its readings span the trip (bandN_delay_low_trip_ps, bandN_delay_high_trip_ps), bandwidth_mhz_codeN, the line's quality figures (line_levels_rejected, line_settling_ps for the largest drift of a sound level, line_wander_ps for the largest cycle-to-cycle spread, line_tap0_duty_error_ps for tap 0's largest duty error under the held trim), the count of line levels read (line_levels) and of simulated line cycles (line_cycles), and the CPU time of each part (line_fit_cpu_s for the fit's run, line_bandN_cpu_s for a slow band's run, line_cpu_s for all line runs, pump_cpu_s, hold_cpu_s) and of all (cpu_s). Any failed run, missing figure or unphysical value (a negative current, trips out of order, no band that reaches T/2, a band curve that turns back) ends the bench with exit status 1.

### CPU time

The bench runs twelve times in CI (tt, ss and ff at their own temperatures and at 105 C for relock, three fits inside the loop bench and three in the planted fault), so its CPU counts twelve times over. Most of it is the line run. Its cost follows the cycles simulated, about 1.5 s a cycle at tt and ss and 3 s at ff (-40 C) on this machine, and the runs of the earlier form spent them as follows (runs cpu0-model-tt, cpu0-model-ss and cpu0-model-ff, schematic, cycles read from the run's log).

| Level | tt, 27 C | tt, 105 C | ss, 105 C | ff, -40 C | ff, 105 C |
|---|---|---|---|---|---|
| band 0 fast end, from the operating point | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 |
| band 0 slow end | 18.5 | 18.5 | 18.5 | 18.5 | 18.5 |
| first lock-band level | 14.5 | 14.5 | 14.5 | 14.5 | 14.5 |
| pair | 37 | 37 | 43 | 43 | 37 |
| slow-side (start) levels | 18.5 (one) | 22.5 (one) | 41 (two) | 39 (two) | 57.5 (three) |
| line cycles | 101 | 105 | 130 | 127.5 | 140 |
| line_fit_cpu_s of cpu_s | 152 of 177 | 187 of 215 | 209 of 238 | 394 of 426 | 306 of 348 |

Each level is held and then read over five cycles and 1.5 more for the last edges, so a level costs at least 12.5 cycles. The pump deck took 19 to 22 s and the hold deck about 6 s. The delay settles after a vctl step as vbn does, with 0.76 of its error left after each cycle at tt and 0.83 at ss, so an 80 mV step of the pair needs its 12 cycles before the read cycles agree within 1 ps, and only a small step settles much sooner (the pair's upper level at tt, 6 mV from the first lock-band level, was within 0.5 ps after 6 cycles).

Three changes cut the cycles. The slow-side levels serve only the loop bench's comparison, which starts from the loop's own start error, and the rows loop_bandwidth and relock are read at the lock point, so the bench's own runs leave them out and only the loop bench reads them. At ff and 105 C three of them read up to 863 ps without reaching the 65 ps cover, which cost 57.5 cycles. A step of 20 mV or less is checked after 6 cycles and then every 2, as any level is. A slow-side level now aims 8 ps past the cover, because one that falls a few ps short (865.1 ps against 868.9 ps at ss) costs another whole level.

| Run | line cycles | cpu_s (line) |
|---|---|---|
| tt, 27 C, run cpu1-model-tt | 77 (101 before) | 196 (166) |
| tt, 105 C, run cpu1-model-tt | 79 (105 before) | 201 (171) |
| ss, 105 C, run cpu1-model-ss (both of its runs) | 89 (130 before) | 214 and 221 (182 and 188) |
| loop bench's fit at ss, run cpu1-loop-ss | 129.5 (130 before) | 295 |

Every printed figure at ss came out the same as before except line_tau_ns (6.68 against 7.23 ns), which is now the median of the pair's steps only, and the figures that count the levels. At tt the pair's upper level, now read after 6 cycles, moved k_dl_ns_per_v from -0.988 to -0.982 ns/V and bandwidth_mhz from 5.11 to 5.05 MHz (4.95 to 4.90 MHz at 105 C). In the loop bench at ss the first slow-side level read 868.84 ps against the 868.86 ps needed, so a second one was still read. The closed run there locked with a static phase error of 10.62 ps, started 62.7 ps slow, and model_error_pct read 7.30% (6.64% in the CI run of commit ce2ef31). The ff corner was not run in this form. The CPU seconds of these runs vary by about 20% with the machine's load, which other runs shared, so the cycles are the steadier measure. A coarser step does not pay. With the line run's step at 40 ps in place of 20 ps (run cpu-e1step40-tt) the delay wandered by up to 10 ps from cycle to cycle, levels failed to settle, and the run took 130 cycles at 1.45 s a cycle, against 101 at 1.50 s. Saving only the six vectors that the bench reads gave the same figures to every printed digit and about 270 MB less memory (run cpu-e2save-tt), and the bench now does so. KLU in place of Sparse also gave the same figures to every printed digit and 122 s of line CPU against 152 to 183 s for the same 101 cycles (run cpu-e3klu-tt), and the line, pump and gain decks of the bench now use it. Through the whole bench at ff, and ff at 105 C, with KLU (run klu-model-ff), bandwidth_mhz read 6.4637 MHz and relock 152.73 ns, and the two took 500 s of CPU together against 708 and 325 s in the CI run of commit f300cda under CI's heavier load.

## Relock

relock_ns starts from lock at the lock point, moves vctl by the droop measured over 1 ms of hold, and then follows the standby exit of the logic. The pin's release first restarts the stopped divider (RESTART_CYCLES, 6 reference cycles to clk_div's first rising edge, against 5.0 measured in run standby3) and passes the pin's two-flop synchroniser (SYNC_CYCLES, 2 clk_div cycles) with the line still off. Then line_en rises with hold still high, pfd_en rises 8 clk_div cycles later (the PFD arms on the next falling edge of ref_c), hold falls one clk_div cycle after that, and the loop tracks. The figure runs from the release of standby to the last cycle outside 5 ps, and never ends before the exit waits, because the line's edges mean nothing until then. With a droop of a few mV, relock is set by the waits alone: 95 reference periods from the release of standby, of which 22 are the restart and the synchroniser and 72 the exit waits, or 152.7 ns at 622 MHz (117.4 ns before the clock stop was counted, the figure in the tables below). The figure therefore reads the same at every corner, and it carries the dcc's typical step and time constant, not the corner's.

## Comparison with the transistor loop

`model.model_error_pct(parameters, errors, band)` gives loop.model_error_pct. The loop bench passes the per-cycle errors of the line's mean delay (the mean of its rising and its falling delay, less T/2) from the first cycle after pfd_en rises to the end of the run, and the band it started in. The model's curves are read on the same mean, which leaves out the duty error that the line adds between tap 0 and tap 4. That duty error rings for tens of cycles after a start, by up to 40 ps between the rising and the falling delay at tt and ff, while their mean follows vctl. The transistor errors are taken about the mean of their last 16 cycles (the static phase error) and normalised to their first value. The model starts from the run's own first error, so both start at the same vctl and line gain, and settles to T/2, as it carries no static error. The figure is the rms difference of the two decays over the cycles until the model's decay falls below 5%, as a percentage of the model decay's own rms over them. On synthetic responses with a = 0.049 (tests/test_model.py), transistors with half and double the gain give 43% and 41%, and a model with zero, half, double or reversed gain against the true response gives 87%, 41%, 50% and 99%. A run that never moved, or was still moving at its end (no gain or reversed gain), has no decay and is refused, so the loop bench prints no model_error_pct and the row model_agreement fails. `modelbench.measure_and_fit` is the measurement and fit that the loop bench calls first, the same code as bench `model`.

### What the difference was made of

The clean-clone CI run of commit e278764 read 34.4% at tt and 26.1% at ss, and none at ff, where the run started past the model's curve. Its waveforms (loop.dat of each corner, schematic) were read cycle by cycle: the rising and the falling delay from tap 0 to tap 4, tap 0's high time, and vctl at each tap 0 edge. Three parts came out.

1. The rising delay carries the line's duty ring. At tt the rising and falling delays stood 73.6 and 37.1 ps from T/2 when pfd_en rose and swung against each other with a period of about 8 cycles for 20 cycles, while their mean fell smoothly. At ss the rising delay stayed at 46 ps for 12 cycles while the falling delay fell from 76 to 45 ps. The model's line curves are the mean of both, so the comparison now reads the mean too.
2. The pump moves more charge per ps of skew than its DC current gives. With equal clocks 10 ps apart either way, the pump bench's PFD and pump give 0.222 fC per ps a cycle at tt (0.225 at ss, 0.220 at ff) against a DC current of 157 uA at the nominal code. The current into the held vctl node during a pulse swings from -130 to +220 uA as the steering switches and the sink's source node (which moves by about 190 mV) settle, and a longer pulse takes more of that tail. Over ±40 ps the slope falls only to 0.206 fC/ps (design run me-pumpgain, tt). In the tt loop vctl moved by 0.046 mV per ps of seen error over cycles 60 to 100, which is 0.19 fC/ps on the 4.16 pF filter. The model now takes the measured slope as its pump gain, about 1.4 times the DC current at every corner.
3. The line follows vctl with a lag. vbn settles after a vctl step with a time constant of 3 to 4 reference cycles, and the mean delay with it (after the 80 mV step of the tt line run the remaining delay error fell by 0.74 a cycle, 3.3 cycles). In the loop the error therefore stayed flat for about 4 cycles after pfd_en rose and then fell faster than the model's. The model now carries the lag, measured on vbn in its own line run.

The figure after each part, from the same runs (the closed runs are the same in both forms, because the start point comes from the same curves):

| Form | tt | ss |
|---|---|---|
| rising delay, DC pump currents (the CI form of e278764) | 34.4 | 26.1 |
| mean delay, DC pump currents | 25.4 | 27.4 |
| mean delay, pump gain | 21.3 | 13.4 |
| mean delay, pump gain and bias lag (present form) | 13.2 | 5.9 |
| rising delay, pump gain and bias lag | 21.1 | 26.6 |

The model's pump gain ratio was 1.415 at tt and 1.422 at ss, and its bias lag 3.16 and 4.12 cycles (runs me-looplag-tt, -ss, `signoff sim signoff/kaytap.toml loop --corner C -j 1`, schematic). The pump gain and the bias lag are block measurements of the model bench at the corner, not fitted to a loop run. The bandwidth row moves with the pump gain, by about 1.4 times.

## Results

The clean-clone CI run of commit cea94ea, with the pump gain, the bias lag and the pump's hold cuts (schematic):

| Figure | tt, 27 C | tt, 105 C | ss, 105 C | ff, -40 C | ff, 105 C |
|---|---|---|---|---|---|
| bandwidth_mhz (code 01) | 4.68 | 4.36 | 3.68 | 5.95 | 6.80 |
| pump_gain_ua | 217.6 | 272.6 | 216.4 | 214.3 | 356.7 |
| line_tau_ns | 5.08 | 4.96 | 6.63 | 4.46 | 4.49 |
| relock_ns | 117.4 | 117.4 | 117.4 | 117.4 | 117.4 |
| cpu_s | 246 | 236 | 239 to 248 | 425 | 271 |

At 105 C the DC current at the nominal code is higher (189 uA at tt and 240 uA at ff, against 156 uA at 27 C and -40 C), and the gain is 1.44 and 1.49 times it, against 1.38 to 1.39 times in the other columns. The loop is run at the corners' own temperatures, so only the first, third and fourth columns meet a loop run. The tables below are from before the pump gain and the bias lag.

### Earlier forms of the bench

Figures of bench `model` before the pump gain and the bias lag, on the line with the replica's 2 Iu floor, fitted to schematic benches, from `signoff sim signoff/kaytap.toml model --corner C -j 1` (runs cpu-model-tt3, cpu-model-ss4, cpu-model-ff3 with `--at temp=-40` and cpu-model-ff105 with `--at temp=105`), one run at a time on a machine shared with other runs. The CI column is the clean-clone CI run of `signoff run signoff/kaytap.toml`, with the bench's earlier form of separate coarse and lock runs.

| Figure | tt, 27 C | tt, 105 C | ss, 105 C | ff, -40 C | ff, 105 C |
|---|---|---|---|---|---|
| bandwidth_mhz (code 01) | 3.30 | 3.10 | 2.66 | 4.55 | 4.41 |
| bandwidth_mhz in CI | 3.38 | 3.40 | 2.71 | 3.38 | 4.49 |
| relock_ns (CI the same) | 117.4 | 117.4 | 117.4 | 117.4 | 117.4 |
| lock_band, lock_vctl_v | 1, 0.864 | 1, 0.881 | 0, 0.775 | 1, 0.872 | 1, 0.811 |
| k_dl_ns_per_v (CI) | -0.89 (-0.91) | -0.69 (-0.75) | -0.80 (-0.82) | -1.08 (-0.80) | -0.68 (-0.69) |
| line_cycles | 107 | 105 | 113 | 111 | 101 |
| cpu_s (line, pump, hold) | 218 (191, 24, 3) | 201 (181, 16, 3) | 186 (161, 22, 3) | 449 (420, 23, 6) | 194 (170, 20, 3) |
| cpu_s in CI | 453 | 399 | 361 | 978 | 461 |

The CPU time of the earlier form at ff and -40 C, from the same command on the same machine (run cpu-model-ff-base), was 1093 s: 329 s for band 0's four levels, 397 s for band 1's, 302 s for the lock band's second run, 60 s for the pump deck and 6 s for the hold deck. It gave 3.38 MHz as in CI.

K_DL moves with the way the pair is reached, because the line creeps for tens of cycles after a step. At tt and 105 C the earlier form reached the upper pair level by a 162 mV step from 1.08 V and read -0.75 ns/V. The present form reached it by a 10 mV step and read -0.69 ns/V, and its readings put the slope across the earlier pair's levels (0.838 and 0.918 V) at -0.69 ns/V as well, so the 9% is the settling of the earlier upper level, not the pair's place. At ff and -40 C the earlier form's lower fine level never settled (28 ps from cycle to cycle), so its K_DL was the slope of a 123 mV segment. Near the lock point there the line's rising and falling delays ring by about 60 ps with a period of 8 to 9 cycles and their mean by about 15 ps, so five read cycles leave K_DL uncertain by some 15%. A run of an earlier version of the present form read -0.92 ns/V there (3.86 MHz, run cpu-model-ff1), and the lower pair level and the slow-side level ran to their most cycles, which is why this corner takes past 400 s.

relock_ns is set by the exit waits at every corner, because the held filter droops by only a few mV over 1 ms at 105 C. With the pump's longer largest step the pump currents, filter capacitance and trips stay within 0.3% of the earlier form's at ff and -40 C, and reset_ps reads 88.3 against 91.4 ps.

The table below is from the bench's earlier form on the previous line, which read all four bands at 622, 450, 320 and 240 MHz and counted relock without the exit waits (so relock_ns read one period). It is kept for the band curves and the line's behaviour it records.

Figures of bench `model`, fitted to schematic benches, from `signoff sim signoff/kaytap.toml model --corner X -j 1 --out model-X` for X = tt, ss and ff. signoff runs each corner at its own temperature (loop_bandwidth) and again at 105 C (relock). At ss the corner's own temperature is 105 C, so its first run gives both rows, and its second run was stopped unfinished.

| Figure | tt, 27 C | tt, 105 C | ss, 105 C | ff, -40 C | ff, 105 C |
|---|---|---|---|---|---|
| bandwidth_mhz (code 01) | 2.47 | 4.38 | 3.76 | 3.61 | 4.33 |
| relock_ns | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 |
| lock_band, lock_vctl_v | 0, 0.743 | 0, 0.752 | 0, 0.812 | 0, 0.802 | 1, 0.874 |
| k_dl_ns_per_v | -0.66 | -0.97 | -1.14 | -0.85 | -0.67 |
| loop_gain (a) | 0.0250 | 0.0443 | 0.0380 | 0.0365 | 0.0438 |
| pump_up_ua, pump_dn_ua (code 01) | 156.7, 156.7 | 189.5, 189.6 | 155.7, 155.8 | 156.4, 156.4 | 239.9, 239.9 |
| reset_ps | 119.1 | 118.2 | 131.3 | 92.6 | 88.7 |
| filter_pf | 4.17 | 4.15 | 4.68 | 3.66 | 3.68 |
| droop_mv over 1 ms | +0.09 | -3.27 | -2.96 | +0.15 | -3.62 |
| trip_low_v, trip_high_v | 0.656, 1.049 | 0.653, 1.049 | 0.620, 0.995 | 0.690, 1.102 | 0.686, 1.102 |
| search_low_v, search_high_v | 0.695, 1.010 | 0.692, 1.010 | 0.657, 0.958 | 0.731, 1.061 | 0.726, 1.061 |
| band 0 delay at the low and high trip (ps) | 834, 540 | 847, 562 | 970, no reading | 842, 521 | 804, 497 |
| band 1 delay at the low and high trip (ps) | 1202, no reading | 1208, 776 | 1349, no reading | 1176, 738 | 930, 621 |
| line_levels_rejected (of 16 coarse levels and 3 lock levels, 6 at ff) | 4 | 6 | 9 | 4 | 3 |
| line_wander_ps | 34.9 | 24.9 | 152.0 | 21.0 | 11.9 |
| line_tap0_duty_error_ps | 10.2 | 54.8 | 70.1 | 7.7 | 60.4 |
| cpu_s (line, pump, hold) | 801 (756, 42, 3) | 790 (722, 64, 4) | 665 (595, 66, 3) | 1454 (1405, 44, 5) | 892 (848, 40, 4) |

At ff and 105 C the coarse curve of band 1, read at 450 MHz, put the lock point near 0.99 V, while at 622 MHz it lay at 0.874 V, so the fine pair (0.95 and 1.03 V) missed it and K_DL there was the slope of the 0.68 to 0.90 V segment. On that line the loop locked at tt and 27 C in band 0 at 0.743 V, where the band's curve bent over (807 ps at 0.738 V, 835 ps at 0.648 V, against 688 ps at 0.855 V), because the replica's steering pair had nearly stopped steering there. K_DL was the slope of the segment that held the lock point (0.738 to 0.781 V), and the bandwidth of 2.47 MHz was close to the 2 MHz floor for that reason. At 105 C the same band locked a little higher on the curve, with 1.5 times the slope. This no longer holds. Since the replica's 2 Iu floor, band 0 stops at 775 ps at tt and 734 ps at ff, so the 622 MHz point lies in band 1 there, near the middle of the band's vctl range, and only at ss does it stay in band 0 (Delay line, Swing at the lock point). The table of the form before the pump gain, above, shows it in band 1 at tt and ff and in band 0 at ss.

The droop was a few mV once the preset switch no longer leaked, so vctl moved the line by about 3 ps over 1 ms at 105 C, and with the dcc's 2 ps step the error never left 5 ps after the exit. relock_ns, counted then without the exit waits, was one reference period at every corner.

The band curves were read at a fixed reference period per band (the lock band at 1.608 ns), as the present form's fit still is, whereas the line bench reads each point at a period of twice its delay. The delay grows with the period, about 0.14 ps per ps at tt, so the two benches differed by up to 80 ps at the band ends. At tt band 0 gave 519 ps at 1.080 V and 835 ps at 0.648 V here against 471 ps at 1.025 V and 869 ps at 0.675 V in the line bench. At the 622 MHz point the two agreed (at ss the model bench puts it in band 0 at 0.812 V with K_DL -1.14 ns/V, the line bench before the merge at 0.781 V with -1.21 ns/V, Delay line, Results).

The slow bands did not give complete curves. At their own periods (3.1 and 4.2 ns) the line's delay wandered by 10 to 40 ps from cycle to cycle at tt and by up to 150 ps at ss, and the settling check rejected most of their levels (6 of 20 levels at tt and 105 C, 9 at ss). Band 0's first level at ss, started from the operating point, was still moving 9 ps after 16 ns. The logic bench's parameter sets therefore fit each band through the line bench's window ends (Logic, Logic bench).

In that form the bench took more than the 8 CPU minutes a corner that it aims at, at every corner: 665 s at ss, 801 s at tt, 892 s at ff and 105 C and 1454 s at ff and -40 C, of which the line runs took 595 to 1405 s, the pump deck 40 to 66 s and the hold deck 3 to 5 s. The long periods of bands 2 and 3 cost most, and they were also the ones that gave the fewest readings. The present form takes 236 to 425 s a corner (Results, CI run of commit cea94ea). Inside the loop bench of the CI run of commit 7095440 the same fit took 500 s at ff (Design review, M8).

## Record runs

The logic bench's parameter sets (Logic, Logic bench) are written from record runs of bench `model`, one at each corner's own temperature. They were made on the line of commit 1fc0d18, before commit 1deaaa5 made the line one cell, put the replica on its own supply pin and dropped vbn's 30 fF wire estimate. Each ran as `signoff sim CONFIG model_rec --corner C --at temp=T -j 1`, where CONFIG is a scratch configuration that includes signoff/kaytap.toml and adds bench model_rec, bench model's entry with the command `python3 -m kaytap.modelbench --bands 0,1,2,3` and 120 minutes. The readings are in `model_curves.txt` of each run (schematic).

| Figure | model-rec5-tt, 27 C | model-rec5-ss, 105 C | model-rec5-ff, -40 C |
|---|---|---|---|
| bandwidth_mhz (code 01) | 5.08 | 3.92 | 6.10 |
| lock_band, lock_vctl_v | 1, 0.837 | 0, 0.753 | 1, 0.845 |
| k_dl_ns_per_v | -0.99 | -0.86 | -1.07 |
| line_tau_ns | 5.59 | 7.23 | 5.03 |
| line_levels_rejected (of 31, 32, 32) | 1 | 1 | 1 |
| cpu_s | 1739 | 1762 | 2424 |
| of which the fit run, band 0 and band 1 at 622 MHz | 227, 205, 244 | 269, 219, 211 | 498, 348, 316 |
| band 1 at 450 MHz, band 2 at 320 MHz, band 3 at 240 MHz | 284, 346, 411 | 276, 358, 405 | 416, 414, 405 |

The rejected level is band 0's slow end in the fit run, which is read once without settling. Every fixed level gave a reading. The gain of each band between its two slowest levels and the next pair (ns/V), from those readings:

| Band, frequency | tt, 0.36 to 0.385 / 0.385 to 0.41 vdd | ss | ff |
|---|---|---|---|
| 0, 622 MHz | 0.19 / 0.42 | 0.32 / 0.57 | 0.12 / 0.36 |
| 1, 622 MHz | 0.15 / 0.37 | 0.29 / 0.51 | 0.10 / 0.25 |
| 1, 450 MHz | 0.25 / 0.58 | 0.41 / 0.72 | 0.14 / 0.46 |
| 2, 320 MHz | 0.35 / 0.81 | 0.52 / 0.94 | 0.20 / 0.63 |
| 3, 240 MHz | 0.45 / 1.05 | 0.63 / 1.16 | 0.26 / 0.81 |

Between 0.41 and 0.60 vdd the bands gain 0.8 to 3.2 ns/V, so every band flattens towards its slow end, and more so at the shorter periods. The outer low trip lies near 0.365 vdd and the search's low trip about 39 mV above it, in the flat part.

Band 1's readings at 450 and 622 MHz show that the band's shape, not only its level, follows the period. At tt it reads 1089.5 and 908.0 ps at 0.36 vdd, 904.0 and 783.6 ps at 0.475 vdd and 621.8 and 579.7 ps at 0.60 vdd, so the delay moves by 0.30, 0.20 and 0.07 ps per ps of period (0.26 to 0.08 at ss, 0.30 to 0.10 at ff). The logic's sets give each band one period slope, fitted through the line bench's window ends, and that single slope costs band 1 a scale of 1.069 at tt and a miss of 43.6 ps at the 622 MHz point. The 450 MHz shape matters most for the temperature ramp, which holds band 1 near its slow end at 400 to 500 MHz (Logic, Logic bench).

## Planted fault

`tests/faults/pump_mirror_tenth.patch` draws the pump's bias mirror xm11 at a tenth of its width, as a decimal slip would. signoff applies it to a copy and reruns the loop_bandwidth row at every corner. Applied to a scratch copy of the tree and run there with `signoff sim signoff/kaytap.toml model --corner tt --at temp=105 -j 1` (run me-fault2-model-tt105, on the pump with its hold cuts and the model with its pump gain and bias lag), it gave a pump current of 17.72 uA (code 01), a pump gain of 28.6 uA and a bandwidth of 0.47 MHz against 4.36 MHz unpatched (CI run of commit cea94ea), so loop_bandwidth fails its 2 MHz floor. The patch was written again for the pump's present netlist, where xm11 mirrors onto the sampled bias node pbld. The relock row does not catch it: the droop over 1 ms is a few mV, so the line is within 5 ps of lock when the exit waits end, and the pump current never enters the relock figure. In the CI run on a clean clone of commit ab4b79b signoff's faults check caught it, together with the logic fault (2 of 2, 437 s).
