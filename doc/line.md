# Delay line

The line is three dummy stages driven by the reference buffer, four delay stages and an end-load stage, with a load bank on every stage output. The line delay D is tap 4 minus tap 0, taken at the p-minus-n zero crossings. At lock D is half the reference period (804 ps at 622 MHz), so every stage works at 45 degrees of phase.

## Stage

Each stage is an NMOS source-coupled pair (W=16 L=0.25) with diode-connected pfet loads (W=3 L=0.2), a cross-coupled pfet pair beside them (W=1.25 L=0.2), an NMOS swing limiter (W=0.42 L=4, gate at vdd) between the outputs and an NMOS tail (W=64 L=0.5) on vbn. Every tail is a vctl-set share of the beta multiplier's current, so the delay follows R times C of the kit.

The cross-coupled pair is what makes the stage regenerate. At balance it carries current like a diode but gives back its conductance differentially, so the load seen by the pair is the diode's conductance less 0.42 of itself. Without it the stage had a gain of about one at 45 degrees once it carried its real tap loads, and the swing fell from tap to tap. At half the diode width (W=1.5) the duty of the taps no longer settled, which is where hysteresis starts (see the failure notes), and at W=1.0 the swing still fell by about 3% a stage. The pair costs about 25% more delay for the same current.

The pair's gates are AC coupled through 162 fF of MIM and biased at about 0.58 vdd through 20 kohm of res_high_po, because a DC-coupled stage has no headroom at ss, -40 C and 1.71 V. The coupling time constant is about 3.2 ns.

Each coupling network turns a duty error into a shift of the next gate's mean and removes it only over a few time constants, so the chain of eight of them rings in duty for tens of nanoseconds after any kick. In the loop this is a start-up effect only. A testbench must start its clock without a kick (see Measurement) and read swings and stage delays after about 50 periods.

## Dummy stages

Tap 0 must carry the swing and duty that every later tap carries. The swing relaxes only slowly towards its loaded value (about half the remaining error is left after each stage), so the dummy stages are loaded like taps. The outputs of the first two carry 130 fF in series with an nfet in triode (W=0.55 L=0.5, gate at vdd), plus 25 fF of MIM on the first and 12.5 fF on the second. The series branch stands for the converter and two interpolator pairs, and the MIM for the dcc input and the wire. The second dummy carries only half of that MIM, so that tap 0 gets closer to the settled edge as well as the settled swing (Stage delays at ff). The third dummy drives tap 0 itself. The first dummy takes the buffer's full CMOS swing.

The converter's input is a coupling capacitor into a self-biased inverter, whose input resistance follows the nfet corner, so its load at 622 MHz changes a lot between corners (next section). A res_high_po in the series branch could match it at one corner only. With 3.45 kohm of res_high_po and 8 fF, the dummies were 34 fF lighter than a tap at ff and tap 0 swung 6.3% above the mean of the taps there (failure notes). The triode nfet follows the inverter over the process corners, though not over temperature (Known shortfalls). AC runs at the 622 MHz point of each corner give a dummy output equal to a tap at tt (149 fF, 0.476 mS), and 8 fF and 0.045 mS heavier at ss and 0.04 mS heavier at ff.

## Tap loads

Every tap carries the next stage, one converter, two interpolator input pairs (tap 4 through the dummy interpolator), the dcc's input stage (tap 0 senses, taps 1 to 4 carry equal dummies) and 8 fF of wire. AC runs of the line testbench's netlist at the 622 MHz point, with the converters or the dcc left out, give per tap side at 622 MHz:

| load | tt | ss | ff |
|---|---|---|---|
| converter, capacitance | 25 fF | 11 fF | 44 fF |
| converter, conductance | 0.149 mS | 0.057 mS | 0.133 mS |
| dcc input, capacitance | 9 fF | 10 fF | 9 fF |

The two interpolator pairs add about 12 fF and 0.034 mS (AC run at tt with the tap at 0.65 V). The converter's self-biased first inverter makes its input look like a capacitor in series with a few kohm, and the resistance is what moves with the corner. Together the tap loads add about 0.21 mS to the stage's output conductance at tt, more than the stage's own net conductance at the slow end of band 0 (next sections).

## Bands

The load bank switches three thermometer segments per output at the bottom plate with NMOS switches to vss. The band decode (band1 band0 to seg1 seg2 seg3) sits once in the line and drives all eight banks, because a decode in every bank cost 112 devices. The bank has no always-on base: with the cross-coupled loads the stage is slower for the same current, and band 0 then reached only 688 MHz at ss.

| band | segments on | added C per output |
|---|---|---|
| 0 | none | 0 fF |
| 1 | seg1 | 32 fF |
| 2 | seg1, seg2 | 84 fF |
| 3 | seg1, seg2, seg3 | 156 fF |

The first segment was 39 fF. It was cut to 32 fF together with the raised current floor (Bias), so that band 0 and band 1 still overlap by about 20% at ss.

## Bias

The bias core is a PMOS beta multiplier (M1 W=2 L=1 on pb, M2 W=8 L=1 over 13 kohm of res_high_po) with a start-up, 20 uA at tt. A pfet W=2 L=1 on pb gives 10 uA (Iu).

In replica_bias a steering pair (W=6 L=0.5) compares vctl with vdd/2 and steers up to 6.7 Iu into a target diode that also carries a fixed 2 Iu, so the replica current spans 2 to 8.7 Iu. The floor sets the slowest delay of every band, and at 2 Iu band 0 stops short of 804 ps at tt and ff, so the 622 MHz point falls into band 1 there (Swing at the lock point). The top of 8.7 Iu keeps band 0 at 885 MHz at ss on the schematic (660.7 MHz on the extraction, Layout), and the line's tails are W=64 so that the tail keeps 14 mV of margin there (it had 8.2 mV at the former 7.25 Iu on W=48). The replica stage is a fifth of a line stage in every device (load W=1.7 L=0.2, pair device W=6.4 L=0.25, tail W=12.8 L=0.5) and carries a fifth of its current, so it runs at the line's current density and its tail margin is a line tail's. It mirrors the target current through its load, and its output is vbn itself, which drives its own tail. Every line tail then carries five times the replica current, 100 to 435 uA at tt. The replica load is a fifth of both stage halves, diode and cross-coupled device together, because at balance both carry the stage current at one gate voltage. line_en low pulls vbn to vss.

The replica's two dividers, the steering reference at vdd/2 (two halves of about 91 kohm, about 10 uA) and the gate bias at 0.58 vdd, each stand on a foot switch to vss (nfet W=12 L=0.15, gate line_en), as the stage divider does, so that standby turns them off and vref and the replica's gate bias rise to vdd. A switch's on resistance lifts its divider's level, and the width keeps that well under 1 mV, since vref's shift moves the lock point in vctl. Over tt, ss and ff at -40, 27 and 105 C with 1.71 V, vref rises by 0.16 to 0.37 mV and the gate bias by 0.14 to 0.32 mV, the most at ss and 105 C (.op of the dividers alone, run foot-size). In an .op of the replica with the bias core at tt and vctl 0.85 V, the replica and the core draw 40.0 uA with line_en low without the switches and 21.9 uA with them, and vbn moves by 0.07 mV with line_en high (same run). With the switches the line testbench at tt reads a ref_min of 228.7 MHz, a ref_max of 1103.4 MHz, a band overlap of 29.5%, a tap swing spread of 1.94%, a stage delay spread of 0.78 ps and a tail margin of 67.9 mV (run foot-line-tt, 399 s of CPU), against 228.8, 1103.8, 29.5, 1.94 and 0.77 in the clean-clone run of commit ce2ef31.

## Device count

| | first line | with cross-coupled loads | now |
|---|---|---|---|
| MOS | 196 | 128 | 134 |
| res_high_po | 28 | 36 | 32 |
| MIM | 70 | 72 | 72 |
| total | 294 | 236 | 238 |

The count is of delay_line with its stages and banks. The dummy loads now use four nfets in place of four resistors, and the replica's two dividers have their foot switches. The replica bias has 16 MOS, 4 resistors and 1 MIM.

## Swing at the lock point

A chain of these stages holds its swing only where each stage limits hard, that is where the swing its pair can produce by switching fully is well above the input swing the pair needs to switch. The output conductance at 45 degrees must be about omega C, so a band's capacitance fixes the conductance that a stage runs at, and with it the current it can carry at 804 ps. The tap loads supply about 0.21 mS of that conductance whatever the current, and the stage's own conductance, the diode's gm less the cross-coupled device's gm plus the output conductances, supplies the rest. The cross-coupled device cancels a fixed share of the diode (0.43 at balance), so it scales down with the current and cannot make up for the tap loads at a low current.

When the dcc's input stage was added to every tap, the line became slower, and at tt the 622 MHz point fell into band 0 at vctl 0.751 V, 65 ps from band 0's slowest delay. The swing fell from 0.378 V at tap 0 to 0.312 V at tap 4. We split that loss with a design deck, which is the line testbench's netlist at tt with an operating point, an AC run at 622 MHz (the clock sources carry the AC input, and the clock inverters sit at their trip points) and a 50-period transient at the point, read over its last three periods (plain ngspice, schematic). The same was run at band 1's 804 ps point, vctl 0.907 V, both on the design before this change:

| stage 2, tt | band 0, 0.751 V | band 1, 0.907 V |
|---|---|---|
| tail current | 91 uA | 193 uA |
| pair gm | 0.850 mS | 1.475 mS |
| diode load gm | 0.223 mS | 0.329 mS |
| cross-coupled gm | -0.097 mS | -0.137 mS |
| output conductances (pair, diode, cross-coupled, twice the limiter) | 0.046 mS | 0.081 mS |
| stage's own conductance | 0.172 mS | 0.273 mS |
| tap loads at 622 MHz (rest of the AC output conductance) | 0.214 mS | 0.227 mS |
| output conductance from the AC run | 0.386 mS | 0.500 mS |
| output susceptance (capacitance) | 0.453 mS (116 fF) | 0.612 mS (157 fF) |
| pair gm over output admittance | 1.43 | 1.87 |
| input coupling, tap to gate | 0.840 | 0.832 |
| small-signal stage gain at 622 MHz | 1.20 at 45.2 degrees | 1.55 at 46.0 degrees |
| pair's linear input range, 2 Id / gm | 107 mV | 131 mV |
| tap 0's fundamental at the gate | 157 mV | 273 mV |

Stages 1 to 3 have the same small-signal gain. Stage 4 has 1.15 (band 0) and 1.52 (band 1), because tap 4 carries about 5 fF and 0.01 mS more than the other taps (AC runs at tt and ff).

From the waveforms the swing loss splits by stage as follows (peak-to-peak and fundamental ratios of tap K to tap K-1):

| tt | stage 1 | stage 2 | stage 3 | stage 4 | tap 4 over tap 0 |
|---|---|---|---|---|---|
| band 0, peak-to-peak | 0.923 | 0.961 | 0.979 | 0.950 | 0.826 |
| band 0, fundamental | 0.939 | 0.966 | 0.978 | 0.942 | 0.835 |
| band 1, peak-to-peak | 0.981 | 0.992 | 1.001 | 0.979 | 0.954 |
| band 1, fundamental | 0.985 | 0.995 | 0.997 | 0.975 | 0.952 |

In band 0 the loss halves from stage 1 to stage 3 (7.7, 3.9 and 2.1%), which is tap 0's swing relaxing towards the chain's settled value, and stage 4 adds 3% for tap 4's heavier load. The small-signal gain of 1.20 is above one, but at 91 uA the swing at the gate is only about 1.5 times the pair's linear input range, so the pair limits softly and its large-signal gain stays close to one over a wide range of input swing. Each stage then passes on about half of any swing error it receives. In band 1 the gate sees twice the linear range and the gain is 1.55. At ss the 622 MHz point in band 0 needs 141 uA a tail (gain 1.68), which is why ss held 3.7% with the same design.

The cross-coupled ratio cannot fix this by itself. The ratio is set by the fast end, where the tap loads are small against the diode and 0.5 already let the duty wander (failure notes), while at the slow end it cancels only 20% of the output conductance. We therefore moved the lock point instead. With a 2 Iu floor in the replica, band 0 stops at 775 ps at tt and 734 ps at ff, the search goes on to band 1, and the 622 MHz point lies there at about 180 uA a tail at tt (160 uA at ff), near the middle of the band's vctl range. At ss band 0 still reaches 937 ps, and the point stays in band 0 at 141 uA. The logic's search is unchanged, and the line testbench keeps its rule of the first band whose window reaches 804 ps.

In band 1 tap 0 still came out 3 to 6% above the settled swing at tt and ff, because the dummy stages had become lighter than the taps (Dummy stages). With the tracking dummy loads tap 0 lands on the settled value at tt, ss and ff, and tap 4's heavier load is the largest swing error left.

The line then draws 1.45 mA at the 622 MHz point at tt, against 0.81 mA in band 0, which adds about 1.2 mW to the active power.

## Latching

A single stage, biased from the replica at the corner with its inputs at mid-supply and 150 fF on each output, was kicked with a 300 uA differential current pulse of 1 ns (design deck, plain ngspice). It came back to within 4 mV of balance 19 ns later at tt, ss and ff at the 622 MHz point, at the window's top, at the preset level (0.62 vdd) and at vctl = vdd, so the stage has no second stable state anywhere in the window. At ff (-40 C) the line also toggled every period at band 0's fast end, at 0.62 vdd and at vdd (30-period runs at 806 ps, tap 4 swing 0.73 to 0.81 V).

When the clock stops, the line does not settle at once. With the clock held after 30 periods at ff, band 0 and vctl 1.075 V, the taps kept flipping between about +1.4 and -1.5 V for the 40 ns of the run, and the design before this change does the same. Each coupling network turns a stage's full step into a decaying kick at the next gate, which the next stage amplifies into a full step of the opposite sign, so the chain rings for many coupling time constants. Every stage follows its gates in these runs (stage 2 carries its whole tail on the side its gates select), so this is not a latch. In the loop this matters only if the reference stops while the line is enabled.

## Duty at the lock point

The tt loop run read an error that wandered by about ±30 ps, and ±11 to 16 ps with the dcc's trim held by a source. We split that with open-loop design decks (plain ngspice, schematic), all in band 1 at 622 MHz with vctl and the trim held by sources, reading every reference cycle the high time of tap 0 minus T/2, the line delay D (tap 4 minus tap 0) at the rising and falling crossings and the eight stage delays. The line testbench's netlist ran 150 cycles at tt (vctl 0.8645 V) and ff (0.876 V). The top level ran with the loop testbench's reference and drivers at tt, vctl 0.868 V (where the held-trim loop came to rest) and trim 0.9 V. Each cell gives the peak-to-peak spread over cycles 60 to the end (cycles 40 to 60 for the 60-cycle run):

| run | max step | tap 0 high time | D rising | D falling | any stage delay |
|---|---|---|---|---|---|
| line netlist, tt, 150 cycles (line-open-tt) | 10 ps | 0.02 ps | 0.01 ps | 0.02 ps | 0.01 ps |
| line netlist, ff, 150 cycles (line-open-ff) | 10 ps | 0.01 ps | 0.01 ps | 0.01 ps | 0.01 ps |
| line netlist, ff, 60 cycles (line-abl-ff-base32) | 32 ps | 2.76 ps | 6.17 ps | 6.08 ps | 3.01 ps |
| top level, pfd_en low, 160 cycles (line-top-tt-A) | 32 ps | 18.8 ps | 41.0 ps | 37.7 ps | 17.3 ps |
| top level, PFD and pump running, 160 cycles (line-top-tt-B) | 32 ps | 19.3 ps | 33.4 ps | 28.9 ps | 13.9 ps |
| top level, pfd_en low, 100 cycles (line-top-tt-A10) | 10 ps | 0.40 ps | 0.72 ps | 0.74 ps | 0.32 ps |

The line has no wander of its own at fixed vctl and trim. What the loop runs showed is numerical. The loop testbench runs `tran` with a step of T/50 and no maximum step, so ngspice steps up to 32 ps, and the crossings then carry errors of a few ps from cycle to cycle. Every coupling network integrates those errors into its gate's mean (stage 1's differential gate mean moved 9 mV peak-to-peak at 32 ps and 0.15 mV at 10 ps), so they show up as a wander of tap 0's duty and of D with no fixed period (the largest spectral lines of tap 0's error lie at 17 and 20 cycles). In the same runs the reference buffer's output high time moved 5.5 ps at 32 ps steps and 0.11 ps at 10 ps, vbn and pb by less than 0.05 mV, and the PFD and pump made no difference. With 10 ps steps the top level took 527 s of CPU for 100 cycles against 466 s for 160 cycles at 32 ps, and the line netlist at ff took 176 s against 208 s for 60 cycles, because ngspice rejects fewer steps.

The line does ring after its start, as described under Latching and Measurement. In the line netlist, whose clock starts without a kick, tap 0's high time is within 1 ps of its settled value from cycle 4 on at tt and from cycle 33 at ff, and D within 1 ps from cycle 20 (tt) or 39 (ff). The top level starts its reference from rest, and there tap 0's high time swings from +163 ps (cycle 3) to -170 ps (cycle 6), overshoots to +14 ps at cycle 20 and is within 0.3 ps of its settled +1.2 ps from cycle 40 on. D is then within 1 ps of its settled 802 ps from cycle 42. So the ring at the start has a period of about 30 cycles and is damped out within 40, and it is not what kept the loop from locking.

The closed loop with the trim held at 0.9 V, run from the loop testbench's deck changed only to a 10 ps maximum step (160 cycles, design run line-loop-held-tt, 14.5 CPU minutes), comes to rest without wander. The loop testbench's own measurement of that run reads locked 1, a phase error of 0.48 ps, a vctl drift of 0.04 mV over the last 20 cycles, errors of -0.84 to -0.18 ps in those cycles and settling at cycle 62. The same deck at the 32 ps step reads locked 0 with errors of -11 to +16 ps and a drift of 2.6 mV. The loop with the dcc running behaves the same way. We ran the tt loop run's own deck and start point, changed only to the 10 ps step (design run line-loop-dcc-tt, 11.2 CPU minutes, on the line before the dummy change in Stage delays at ff). The loop testbench's measurement reads locked 1, a phase error of 3.07 ps, a vctl drift of 0.04 mV and errors of -3.44 to -2.76 ps over the last 20 cycles, settled at cycle 66, and tap 0's high time stays at -0.5 to -0.9 ps. At the 32 ps step the same deck oscillated by ±37 ps with a period of about 11 cycles and a drift of 4.0 mV. So the oscillation that kept the tt loop from locking is numerical too. The ff loop run's deck and start point at the 10 ps step (line-loop-dcc-ff, 13.1 CPU minutes, same line) read locked 1, a phase error of 0.88 ps, a drift of 0.04 mV and errors of -1.43 to -0.32 ps over the last 20 cycles, settled at cycle 74, where the 32 ps step gave locked 0 with errors of -29 to +26 ps. With the present line (12.5 fF on the second dummy) the tt deck at the 10 ps step (line-loop-new-tt, 13.0 CPU minutes) reads locked 1, a phase error of 3.10 ps, a drift of 0.04 mV, errors of -3.45 to -2.79 ps over the last 20 cycles and settling at cycle 65, with tap 0's high time at -1.8 to -2.2 ps. The loop testbench needs the same maximum step before its lock figures can be trusted.

## Mismatch

The taps testbench (benches/taps.sp, configuration signoff/line.toml) runs the path that sets the phases on the extracted line at tt, near that line's 622 MHz point in band 0 at vctl 0.870 V (The extracted line): the reference through 50 ohm into the reference buffer, the three dummy stages with the dcc closed around tap 0, the four stages and the end stage, the replica bias, and every tap's real loads (its converter, two interpolator pairs at code 8 or the dummy interpolator, the dcc input and the wire), with the four output buffers into sampling switches. Each of the 30 fixed-seed samples runs once for 64 periods and steps at most 20 ps, and kaytap.taps reads the last three periods. The period count and the step were chosen on the schematic line, when the testbench ran at its 622 MHz point in band 1 at vctl 0.864 V, and neither choice has been checked again on the extraction. On the schematic 64 periods were long enough for the dcc to bring tap 0 within about 0.5 ps of its settled duty, and samples 1 to 4 read the same at 20 ps as at 10 ps within 0.07 ps of spacing error, 0.15 ps of tap 0's duty error and 0.4 ps of sampling clock spacing, in about 60% of the wall time of one-thread runs four side by side (about 185 s against 300 s a sample), while the default step of T/50 (32 ps) moved tap 0's duty error by up to 6 ps and the spacing error by up to 4 ps (runs taps-step10-tt, taps-step20-tt and taps-step32-tt, four samples side by side, schematic). Read as if they had stopped earlier, the four 64-period samples of those runs give the spacing error within 0.6 ps from period 48 on, but tap 0's duty error still moves by up to 3.4 ps after period 48, so the run keeps its 64 periods.

The taps testbench now runs on KLU in place of Sparse. Two fixed-seed samples (`signoff sim signoff/line.toml taps --corner tt --samples 2 --seed 1 -j 2`, extracted line) printed the same figures to every digit with both solvers and took 764 s of CPU against 1038 s, user and system time of the whole command from /usr/bin/time, the two commands side by side (runs new-taps2 and base-taps2, commit 56bc1f2 against c2c2600); each sample held about 1.3 GB with either solver.

The spacings are reckoned in the loop's frame. The loop puts tap 4's fall one period after tap 0's rise, so every stage delay of the sample is scaled by T less tap 0's high time, over the sample's falling line delay. The eight phases are then the rising edges of taps 0 to 3 and their falling edges, and the figure spacing_error_ps is the largest of the eight spacings' differences from T/8. A duty error that every tap carries counts 1.75 times in the 135 to 180 degree spacing, and a few percent of delay error from the sample's own mismatch drops out, so no sample needs a search. The testbench also prints each tap's crossing shift (half its high time less T/2), tap 0's duty error, the taps' slopes at their crossings and the sampling clocks' worst spacing against T/4 at code 8, which is read without scaling and is for the record only.

Six samples of the schematic line before its re-size for band 0's top (Bias) (run taps-base-tt, about 3 CPU minutes each at 50 periods) give spacing errors of 21.7, 23.8, 37.0, 53.8, 56.2 and 98.1 ps against the 10 ps of the specification, tap crossing shifts of 20.7 ps rms over the 24 taps, and tap 0 duty errors of -14.9 to +24.3 ps.

### Where the tap offset comes from

A tap's crossing shift is the stage's DC gain times its input-referred offset, over the tap's slope at the crossing. A design deck of one stage at the tt 622 MHz point (plain ngspice, schematic, vctl 0.864 V, gates at the line's 0.58 vdd) gives:

| figure | value |
|---|---|
| tail current | 169 uA |
| pair gm (W=16 L=0.25) | 1.350 mS |
| diode load gm (W=3 L=0.2) | 0.308 mS |
| cross-coupled gm (W=1.25 L=0.2) | 0.129 mS |
| DC gain, gate to tap, differential | 5.44 |

With the kit's mismatch constants (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) the input-referred offset splits by device group as follows, each pair of devices referred to the input through its gm over the pair's:

| group | one device | pair, referred to the input |
|---|---|---|
| input pair | 1.68 mV | 2.37 mV |
| diode loads | 7.56 mV | 2.44 mV |
| cross-coupled pair | 11.7 mV | 1.58 mV |
| total | | 3.75 mV |

That is 20.4 mV sigma at the tap, which agrees with the 21 to 25 mV of the operating-point samples in the design review. The taps cross at 1.10 to 1.15 V/ns (run taps-s4-nom on the schematic line, with the slow servo of the next section in place), so each mV is about 0.9 ps, and the 20.4 mV predict about 18 ps of crossing shift against the 20.7 ps measured. The tail (W=48 L=0.5 in these runs, 0.69 mV sigma, gm over Id of 14 /V) adds no offset but moves its stage's current by about 1% sigma, and with it the stage delay by 1 to 2 ps.

The budget per spacing is a root-sum of 1.3 ps sigma of crossing shift per tap, 1.0 ps of stage delay and 0.6 ps sigma of tap 0's duty, which gives a worst near 7 ps over 30 samples. The crossing shift alone is fifteen times its share, and the regeneration that the line needs keeps the DC gain (a lower gain cannot hold the swing at 45 degrees with today's coupling and tap loads), so the offset must be nulled rather than cut. The dcc's own share is split in Reference path, under the dcc.

### Offset servo

We tried a servo per stage that senses its tap through 50 kohm into a large pfet pair and integrates the mean onto the stage's p gate bias, three times (failure notes offset_servo-*). A fast servo (about 9 MHz) follows the line's start, when the taps' means reach hundreds of mV, and rings with the coupling networks; it also stopped the line testbench's short runs at band 0's slow end from crossing. A slow one (about 1 MHz) keeps the operating point's static null, which cuts the crossing shifts from 21 to about 8 ps rms, because the stage's mismatch is not the same offset at large signal as at balance. Neither is in the line now. The next servo must be held while the line starts, as the dcc's trim is, and settle within the testbench.

### Supplies of the drawn line

Every tail is biased by vbn against its own source, so 1 mV of vss between two tails moves a stage by about 1.7 ps. The drawn line must keep the vss resistance between any two tails and the replica to 0.3 ohm or less, which at band 0's top current of about 3.5 mA is about 1 mV and 1.8 ps, unless the tails carry a mirrored current instead of a shared gate voltage.

## Usable vctl window

vctl_monitor sets its trips from a res_high_po divider. The line testbench finds both trips at the corner with a DC sweep of vctl through 1 kohm in 10 mV steps and prints them (vctl_high_trip_v, vctl_low_trip_v). The steps were 5 mV, and at tt the trips moved by 2.5 mV with the coarser sweep. A comparator offset of 20 mV is allowed at each end, so every range figure is taken from the low trip plus 20 mV to the high trip minus 20 mV.

## Measurement

The line testbench loads every tap as the top level does (next stage, converter, two interpolator pairs with codes at mid scale, the dummy interpolator on tap 4, the dcc's input stage on every tap, and the top level's estimated wire loads). The sampling buffers behind the interpolators are left out. The loads run from their own supply, which the trip sweep turns off together with the line.

The clock starts from mid-supply with a quarter-period first phase. The operating point then has both clock chains at the same level, and no coupling capacitor of the line sees a net charge from the first half cycle. Either kick made the duty of tap 4 ring by up to 300 ps over the first 40 ns.

Each band is run at both window edges. Every point runs twice, the second time at twice the delay found by the first, so each delay is read at a period of twice its own value. Those runs are ten periods long, and they read the mean of the rising and falling line delays, which cancels the duty error that is still settling. A first run of five periods moved the second run's delay by up to 12 ps at the slow ends (1116 against 1104 ps in band 1 at tt, run cpu-line-new-tt, stopped after the band ends), so both stay at ten periods. The 622 MHz point (vctl_622) is then found in the first band that reaches 804 ps by regula falsi at the 1.608 ns period itself, run until a ten-period run lands within 3 ps of 804 ps. A search that has not landed there after six runs, or a line that no band brings to 804 ps, ends the testbench with a non-zero exit code, so the run gives no figure. vctl_622 is the secant step through the last two runs, and K_DL is their slope. At tt the two runs after the one within 3 ps moved the delay by less than 0.02 ps, and the two runs that gave K_DL 10 mV either side of vctl_622 are left out. Every run at the 1.608 ns period steps at most 10 ps, because at the default maximum step (T/50, 32 ps) the crossings carry a few ps of numerical noise, which the coupling networks integrate into a wander of the duty (Duty at the lock point). The swings, stage delays, common mode and currents are read from a 40-period run at vctl_622, in its last periods. In a 50-period design run at tt (the line testbench's netlist, plain ngspice, run cpu-e2-tt) the stage delay spread read in each period came within 0.01 ps, and the tap swing spread within 0.02%, of their values in periods 47 to 50 from period 31 on.

The bench takes 341 s of CPU at tt against 429 s before the search and the final run were shortened (runs cpu-line-new2-tt and cpu-line-old-tt on this machine), and 304 s at ss and 677 s at ff (runs cpu-line-new-ss and cpu-line-new-ff). Most of it is now the sixteen band-end runs (about 11 s each at tt, with an operating point found by gmin stepping before each). At tt every band-end figure and band_overlap_pct are unchanged, vctl_622 moved by 0.01 mV, k_dl_ns_per_v from -0.934 to -0.931, tap_swing_spread_pct from 1.978 to 1.981 and stage_delay_spread_ps from 0.991 to 0.994.

The runs now set the band, vctl and the clocks' points with alter on the circuit built at load, with no reset between them, and the solver is KLU. Measured as the whole `signoff sim` command's user and system time from /usr/bin/time, one thread beside up to seven other runs, the bench took 1080 s at tt against 1254 s for the form with alterparam, a reset before each run and Sparse (runs new-line-tt and base-line-tt on this machine, commit 56bc1f2 against c2c2600). These whole-command figures include each circuit build and are not comparable with the figures of the paragraph above. The rows moved by numerical amounts only: ref_min 228.685 against 228.708 MHz, band_overlap 29.468 against 29.458 %, tap_swing 1.94392 against 1.94396 % and stage_delay 0.77625 against 0.775 ps. line_temp, which only moved to KLU, took 309 s against 359 s with equal figures (runs new-line_temp-tt and base-line_temp-tt). ss and ff were run in this form only in CI.

| figure | meaning |
|---|---|
| bandN_min_ps, bandN_max_ps | line delay at the window's high and low edge (trip minus or plus 20 mV) in band N |
| tapK_swing_pp_v | peak-to-peak of tapKp minus tapKn at vctl_622 |
| stageK_rise_ps, stageK_fall_ps | tap K minus tap K-1 at the rising and falling zero crossings, stages 1 to 4 |
| tap_swing_spread_pct | largest swing off the mean of taps 0 to 4, in percent |
| stage_delay_spread_ps | largest of the eight stage delays off their mean |
| bandN_slow_tap4_to_tap0 | tap 4 over tap 0 swing at the slow end of band N, from the ten-period run |

The line's delay at both window edges in every band is what the loop model needs for its per-band line curve.

## Choice of the cross-coupled width

The review's loop run at tt measured tap swings of 0.306, 0.245, 0.211, 0.186 and 0.167 V and stage delays rising (falling) of 214 (195), 207 (203), 202 (201) and 202 (203) ps. With the real tap loads on the old stage and two dummies, a design run at tt, band 1, vctl 0.858 V and 45 ns (plain ngspice, schematic) split that as follows:

| tap | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| swing (V pp) | 0.365 | 0.312 | 0.283 | 0.263 | 0.248 |
| stage rise (ps) | | 194.0 | 196.0 | 192.4 | 191.9 |
| stage fall (ps) | | 194.2 | 194.2 | 194.2 | 195.9 |

The swing fell by 15% at stage 1 (tap 0 came from a lightly loaded dummy) and by 6 to 9% a stage after it, where the stage gain at 45 degrees was below one. The stage delays were already within 2.2 ps once the duty had settled. The 20 ps spread in the loop came from tap 0's duty error, which the review's run had not let settle.

The same run on the cross-coupled stage, with the dummies of that time, gave:

| design run (tt, 80 ns) | swings taps 0 to 4 (V pp) | swing spread | delay spread |
|---|---|---|---|
| W=1.0, band 0, 0.80 V | 0.345 0.327 0.317 0.312 0.303 | 7.5% | 1.8 ps |
| W=1.25, band 0, 0.83 V | 0.426 0.415 0.410 0.409 0.398 | 3.4% | 1.5 ps |
| W=1.5, band 0, 0.858 V | 0.520 0.518 0.516 0.517 0.504 | 2.1% | 2.9 ps, duty wandering |

## Stage delays at ff

The clean-clone CI run read stage_delay_spread_ps 3.01 at ff: stage 1 rose 2.5 ps slower than the mean of 200.8 ps and stage 2 fell 3.0 ps faster. We split it with 60-cycle design decks of the line testbench's netlist at ff, band 1 and vctl 0.876 V (plain ngspice, schematic), read at cycle 55.

About 0.3 ps of it was numerical. The testbench then stepped up to 32 ps, and at that step the rising and falling delays of one stage differed by up to 1.7 ps and moved by up to 3 ps from cycle to cycle (line-abl-ff-base32). At 10 ps the spread is 2.71 ps with rising and falling delays within 0.05 ps of each other, and at 5 ps it is 2.74 ps, so 10 ps is converged. The testbench now steps at most 10 ps in every run at the 622 MHz period, and so does line_temp.

The rest is the chain, not the tap loads. Leaving a kind of load out of the netlist moves every stage by about the same amount, and the pattern stays (rising delays, ps):

| netlist at ff | stage 1 | stage 2 | stage 3 | stage 4 | spread | tap swing spread |
|---|---|---|---|---|---|---|
| every tap load (line-abl-ff-base10) | 203.09 | 198.43 | 200.89 | 202.16 | 2.71 | 1.3% |
| no interpolators | 199.60 | 194.78 | 197.06 | 198.19 | 2.63 | 3.1% |
| no converters | 201.00 | 197.12 | 199.28 | 199.51 | 2.11 | 9.3% |
| no dcc input stages | 193.94 | 189.98 | 191.72 | 193.12 | 2.21 | 1.3% |
| wire loads only | 195.63 | 193.36 | 195.56 | 195.51 | 1.65 | 12.7% |

The interpolators add 3.5 ps to stages 1 to 3 and 4.0 ps to stage 4 (the dummy interpolator puts both pairs on tap 4), the converters 1.9 to 2.7 ps and the dcc input stages 8.4 to 9.2 ps. The early and late inputs of the interpolators and the converters therefore do not make taps 1 and 2 differ. Stage 2 is 1.7 to 2.5 ps faster than stage 3 in every case, with equal loads on taps 2 and 3.

Split into the coupling network (tap K-1 crossing to gate crossing) and the pair with its load (gate crossing to tap K crossing), with every tap load in place:

| ff, every tap load | dummy 3 (tap 0) | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|---|
| input tap's slope at its crossing (V/ns) | 0.776 | 0.803 | 0.823 | 0.845 | 0.835 |
| coupling network (ps) | -25.9 | -25.8 | -25.6 | -24.8 | -24.9 |
| pair and load (ps) | 232.0 | 228.9 | 224.0 | 225.7 | 227.1 |
| stage delay (ps) | 206.1 | 203.1 | 198.4 | 200.9 | 202.2 |
| output swing (V pp) | 0.447 | 0.445 | 0.446 | 0.448 | 0.439 |

The taps' edges sharpen along the line (0.776 V/ns on the second dummy's output, 0.803 on tap 0 and 0.845 on tap 2) while their swings stay within 1%. So tap 0 carries the settled swing but not yet the settled edge, and the stages after it are still relaxing. The delay does not follow the slope at the crossing alone (stage 2 is faster than stage 3 with a slower input edge), so it is the whole edge shape that relaxes, over about three stages. Stage 4 is slow by its heavier tap (Tap loads). The fix is therefore in the dummy stages, which set tap 0's edge. We tried these dummy loads on the same deck (spread in ps, and the swing spread of taps 0 to 4):

| dummy loads | stage delay spread | tap swing spread |
|---|---|---|
| as committed, 130 fF series branch and 25 fF on both dummies | 2.71 | 1.3% |
| second dummy's series capacitor 100 fF | 2.62 | 1.6% |
| both series capacitors 100 fF | 2.53 | 1.7% |
| second dummy's series capacitor 100 fF and no 25 fF there | 2.24 | 3.2% |
| no 25 fF on the second dummy | 2.05 | 2.9% |
| no 25 fF on either dummy | 2.03 | 4.3% |

Dropping the 25 fF on the second dummy steepens tap 0's edge to 0.832 V/ns and gives stage delays of 202.9, 199.2, 200.7 and 202.1 ps, with tap 0 3% above the other taps at ff. Dropping it on both dummies gains nothing more on the delays and takes tap 0 to 4.3% above. The line testbench with the 25 fF dropped on the second dummy read stage_delay_spread_ps 0.86, 1.66 and 2.06 at tt, ss and ff, but tap_swing_spread_pct rose to 4.34 at ss (from 2.46), where tap 0 rose 3% above the mean and tap 4 stayed 4.3% below it (runs line-fix-tt, line-fix-ss and line-fix-ff). We therefore kept half of it, 12.5 fF, on the second dummy. The testbench then reads a stage delay spread of 2.45 ps at ff, 1.03 ps at tt and 1.62 ps at ss, and a swing spread of 1.96, 3.32 and 1.82% (Results).

## Results

Schematic with junction areas and the real tap loads, on the line with the 8.7 Iu top current, the W=64 tails and the replica at a line stage's current density (Bias). The signoff corners are tt at 1.8 V and 27 C, ss at 1.71 V and 105 C and ff at 1.89 V and -40 C. Runs rs1-line-tt, rs1-line-ss and rs1-line-ff, each `signoff sim signoff/kaytap.toml line --corner C -j 1`, on the testbench before its search was shortened (Measurement), which reads the same figures within 0.02 ps and 0.02%.

| figure | tt | ss | ff |
|---|---|---|---|
| vctl_high_trip_v, vctl_low_trip_v (V) | 1.045, 0.655 | 0.995, 0.625 | 1.095, 0.695 |
| ref_min_mhz | 228.7 | 196.1 | 273.7 |
| ref_max_mhz | 1104.2 | 885.1 | 1307.8 |
| band_overlap_pct | 29.4 | 20.1 | 41.4 |
| band 0 (ps) | 453 to 770 | 565 to 935 | 382 to 718 |
| band 1 (ps) | 590 to 1068 | 759 to 1275 | 484 to 976 |
| band 2 (ps) | 825 to 1569 | 1062 to 1831 | 680 to 1369 |
| band 3 (ps) | 1160 to 2187 | 1467 to 2549 | 968 to 1827 |
| band at 804 ps | 1 | 0 | 1 |
| vctl_622 (V) | 0.844 | 0.768 | 0.856 |
| k_dl_ns_per_v | -1.03 | -0.93 | -1.20 |
| tap0 to tap4 swing (V pp) | 0.591 0.587 0.586 0.586 0.574 | 0.736 0.732 0.733 0.735 0.705 | 0.453 0.449 0.448 0.450 0.441 |
| stage1 rise, fall (ps) | 201.1, 201.1 | 201.4, 201.4 | 202.3, 202.4 |
| stage2 rise, fall (ps) | 199.2, 199.2 | 199.2, 199.2 | 198.0, 198.1 |
| stage3 rise, fall (ps) | 200.0, 200.0 | 199.2, 199.2 | 199.6, 199.8 |
| stage4 rise, fall (ps) | 200.4, 200.5 | 199.1, 199.1 | 201.3, 201.3 |
| tap_swing_spread_pct | 1.84 | 3.24 | 1.58 |
| stage_delay_spread_ps | 1.02 | 1.69 | 2.37 |
| tap0_high_ps | 804.0 | 804.0 | 804.2 |
| line current at 804 ps (mA) | 1.44 | 1.22 | 1.26 |
| tap common mode at 804 ps (V) | 0.64 | 0.65 | 0.71 |
| tap_swing_min_pp_v (band ends) | 0.37 | 0.52 | 0.28 |
| tail_margin_mv (least at the band ends) | 67.8 | 14.0 | 122.7 |
| tap 4 over tap 0 at the slow ends, bands 0 to 3 | 0.90 0.94 0.97 0.98 | 0.96 0.98 1.00 1.01 | 0.89 0.95 0.98 0.99 |

Every row of the line is met at the three corners on the schematic, where ref_max at ss keeps 10.6% above 800 MHz. The extraction of the drawn line took more than that margin (Layout, The extracted line). Before the re-size the same testbench read ref_max 1031.1, 822.0 and 1228.8 MHz and a least tail margin of 8.2 mV at ss (CI runs of commits cea94ea and ab4b79b). The line current at the lock point is unchanged, because the lock point fixes the delay, and K_DL rises by 6 to 10%. At the ss crossing at -40 C (ss_cold) the re-sized line reads a tap_swing of 8.24 % and a stage_delay of 3.83 ps (run cross-line-ss_cold, Crossings).

With a = Icp |K_DL| / C, Icp = 150 uA and C = 4 pF, K_DL gives a = 0.039 at tt, 0.035 at ss and 0.045 at ff.

## Temperature

With band 1, vctl fixed at 0.8645 V (the typical 622 MHz point) and a 1.608 ns period, line_temp gives (50-period runs, real tap loads):

| temp | line_delay_ps (rising) | falling |
|---|---|---|
| -40 C | 806.4 | 806.5 |
| 27 C | 804.6 | 804.7 |
| 105 C | 817.8 | 817.9 |

    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=-40 -j 1    (2.3 CPU minutes)
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=27 -j 1     (3.1)
    signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=105 -j 1    (2.8)

The rising and falling delays now agree within 0.1 ps, where the 32 ps step left up to 2.4 ps between them. The line is slowest hot, and over -40 to 105 C it moves by about 13 ps, about 14 mV of vctl at the typical K_DL. At tt the 622 MHz point sits 190 mV above the window's low edge and 160 mV below its high edge, so the drift is small against the band's reserve. The monitor's search trips keep about 38 mV in reserve at the top and 88 mV at the bottom, where the bands flatten, when a band is chosen.

## Layout

The line is drawn as one flat cell by layout/delay_line.py, a klayout.db script with small helpers for a finger row, a MIM, a straight res_high_po segment, a tap ring and a via stack. `make layout` writes build/layout/delay_line.gds, prints its size and the vss table below, and stops if any pair of tails is more than 0.3 ohm apart. `make layout_plot` redraws the picture from the GDS.

![Drawn delay line](plots/line_layout.png)

The figure is the drawn GDS (layout/plot.py on build/layout/delay_line.gds).

### Floorplan

The eight stages stand in one row of equal columns 18 um wide, in the order dummy 1, dummy 2, dummy 3, stages 1 to 4 and the end stage. A column holds, from the bottom, the tail, the input pair and the limiter in one substrate ring, the loads in an nwell with its own ring, the two coupling capacitors with the gate bias resistors beside them, and two halves of load banks with their switches above. The right half is the n side of the column's own bank. The left half is the p side of the bank of the column to its left, so that it stands right on the gp coupling capacitor that the same tap drives. The first column's left half is therefore empty, and the p side of the end stage's bank stands in a half column beyond the row. The dummy loads of dummy 1 and dummy 2 sit above their bank halves in the same way, the n load in the dummy's own column and the p load in the next.

Each column takes its outputs and gates to its right edge on metal 3: gn at 12.0 um, gp at 13.4 um, outn at 15.6 um and outp at 17.4 um from the column's left edge, with a vss line on metal 3 on each side of outn (at 14.7 and 16.5 um, both standing on the vss bus). outp stops at its tap wire, which leaves at 35 um on metal 4 and enters the next column's gp coupling capacitor at its lower edge. A metal 4 strap 0.6 um wide rises from that capacitor's top plate through the p bank half above it. outn changes to a metal 4 strap of the same width just above the vdd line, sends its tap wire into the next column's gn coupling capacitor at 28 um and climbs on to its own bank half. So taps 0 to 4 have the same wires and the same neighbours. The inputs inp and inn enter the first column the same way, and the end stage's outputs drive only its own bank.

Inside the stage the output wires are kept short and apart. The input pair and the limiter stand at the right of their ring, and each output track starts at its first strip. The limiter's outp strip lies over the pair's first outp strip and drops straight onto its track. In the loads every outp strip reaches down into the outp gate bar's metal 1 and every outn strip up into the outn bar's, so the loads need a metal 2 track for vdd only. The metal 1 strips of the pair and the loads stop 0.06 um past the diffusion, to keep them away from the gate bars.

The bias block to the left of the row holds the replica bias, the gbias divider and the band decode. The replica's tail stands on the vss bus next to the first column, like a stage tail, and its pfets sit in their own nwell on vddr. The foot switches of the gbias divider and of the replica's two dividers stand on the vss bus with the other vss-sourced nfets, and the lower ends of the replica's dividers reach them through tracks of their own in the top and bottom channels. The switches left the cell's size as it was. The block's nets run on metal 2 channels with one track per net, and its devices reach them on metal 3. The row's shared lines (vbn, gbias, trimp, trimn, seg1 to seg3, the banks' vss and the supplies) run along the whole row.

| Item | Figure |
|---|---|
| Cell | 255.1 x 107.7 um, 27477 um2 (signoff figure delay_line.area_um2) |
| Stage column | 18 x 73 um with its bank halves, 18 x 100 um with the dummy loads |
| Bias block | 102 um wide |
| vss bus | metal 2 to 5 stacked, 10.7 um high, under every tail along the whole cell |
| vdd line | metal 4 and 5 stacked, 3.4 um high, over the loads along the whole cell |

### Matching

The input pair is a row of eight fingers of 4 um in the order AABBBBAA, with a dummy finger at each end. The diode loads are eight fingers of 0.75 um in the same order with end dummies, and the cross-coupled loads are four fingers of 0.625 um in the order ABBA. The dummy gates are shorted to their own strips (failure note layout-dummy-gates-on-signal-bars). The tail is eight fingers of 8 um with a dummy at each end. The two coupling capacitors are drawn alike one above the other, and each gate bias resistor is two straight 11 um segments side by side, the p and n resistors alike. The dividers are split into straight segments of nearly equal length in both halves (gbias: 8 of 13.91 um over 11 of 13.945 um; the replica's gate bias: 8 of 10.25 um over 11 of 10.275 um; the steering reference: 10 of 10 um each side), so that each keeps its ratio with the segments' end resistance. Every drawn length is within 0.03% of the schematic.

### Supplies and vss resistance

Every tail's gate sees vbn against its own source, so 1 mV of vss between two tails moves a stage by about 1.7 ps. The tails and the replica's tail therefore stand on one vss bus of metal 2 to 5, which covers each tail and takes each source strip through a column of vias along its whole length. The script figures the resistance between tails from the drawn metal with the kit's sheet and via resistances (metal 2 0.125, metal 3 and 4 0.047, metal 5 0.029 ohm/sq; 4.5, 3.41, 3.41 and 0.38 ohm a cut). It models the bus as a ladder along the row with a node every 0.25 um on each metal, joins each tail's source strips as one node, and solves the network. The tail source connection is taken at the metal 1 source strips. The diffusion, li and contacts below them are the device's own and are not counted.

| Pair | vss resistance (ohm) |
|---|---|
| Neighbouring stages | 0.081 |
| dummy 3 (tap 0) to stage 4 (tap 4) | 0.140 |
| dummy 1 to the end stage | 0.198 |
| replica to dummy 1 | 0.115 |
| replica to the end stage (worst pair) | 0.252 |

At 3.5 mA, band 0's top, the worst pair is 0.9 mV apart even if the whole line current crossed it. The vdd line over the loads is about 1.3 ohm from end to end, and each column's load sources reach it through a metal 2 track of about 4 ohm (0.26 um wide, 9 um long), so at band 0's top a column's far strips sit roughly 1 mV below its near ones. These vdd figures are estimates from the drawn widths. Neither drop is in the extracted netlist, which holds capacitance only.

### Tap wiring

Every fF on a tap costs about 1% of the line's speed, because the schematic's tap load is only about 110 to 150 fF per side. `python3 layout/tap_caps.py` sums the capacitor cards of the extraction (`signoff extract signoff/line.toml delay_line`, build/extracted/delay_line.spice) for each tap and for the gate and tail nodes of the stage that drives it. It stops on a capacitor card that it can't read, a netlist without its .ends and a stage whose nets are missing. The wire figure of a tap leaves out two couplings that lie along MIM plates. One is the tap against the next stage's gate, which sits beside the 162 fF coupling capacitor and changes the load very little. The other is the tap against its own bank's bottom plates, about 7.6 fF for the three capacitors. Neither can be drawn away, because it grows with the capacitor's edge. A gate figure leaves out the gate's coupling to its own input tap for the same reason.

The five taps read the same in every figure. The table gives the extraction of the present layout and that of the first drawn line (commit 530ea04).

| Figure (fF, every tap alike) | First layout | Present layout | Goal |
|---|---|---|---|
| tap p, all caps | 47.76 | 31.93 | |
| tap p, wire | 32.38 | 16.97 | 15 or less |
| tap n, all caps | 49.58 | 33.97 | |
| tap n, wire | 33.86 | 19.09 | 15 or less |
| tap p to tap n | 13.60 | 2.83 | under 1 |
| gp to own outn (Miller) | 3.27 | 0.66 | under 0.3 |
| gn to own outp (Miller) | 0.77 | 0.55 | under 0.3 |
| gp to own outp | 0.64 | 0.33 | under 0.3 |
| gn to own outn | 0.50 | 0.303 | under 0.3 |
| gp, beyond its coupling capacitor | 13.76 | 10.21 | under 6 |
| gn, beyond its coupling capacitor | 13.16 | 10.87 | under 6 |
| tail | 22.96 | 22.16 | under 8 |

Of tap 2's 31.9 fF on the p side, 7.3 fF lie beside the next coupling capacitor and 7.6 fF on its bank's plates. vss takes 5.8 fF, vdd 3.7 fF, tap 2n 2.8 fF and the stage's tail 2.6 fF. On the n side vss takes 6.2 fF and vdd 5.2 fF. The spines no longer couple much, as two vss lines stand between the gate spines, outn and outp. Most of what is left sits inside the stage, where the output strips and gate bars of the pair and loads lie 0.16 to 0.3 um from each other and from the supply strips, and on the wires' fringe to the substrate over their whole length (about 0.08 fF/um for any metal in the kit's extraction rules). The tail figure is almost all the tail device's own strips under the vss bus and beside the source strips. The figures that are still over their goals are listed in signoff/pending, and failure note layout-tap-wiring-capacitance gives the causes and the changes.

### Checks

`signoff run signoff/line.toml --only drc,lvs,pex,faults` passes on the present layout: no error in Magic's full rules or the kit's KLayout deck, an LVS match, the capacitance extraction, and the planted layout fault (tests/faults/layout_tap_via.patch, a via stack typed "m4" to "m4" so that every p tap wire floats above its spine) caught by LVS. The earlier design runs of the two decks (Magic's drc(full) style, and sky130A_mr.drc with its front-end, back-end and off-grid checks) were made on the first layout and not repeated. Every figure above the Layout section is still the schematic's.

### The extracted line

The line testbench was run on the extraction of the present layout at tt, ss and ff (signoff sim with the cell's layout key, runs x0-line-tt, x0-line-ss and x0-line-ff):

| Figure | tt | ss | ff | Schematic, tt / ss / ff |
|---|---|---|---|---|
| Lowest reference (MHz) | 190.0 | 164.1 | 231.6 | 228.7 / 196.1 / 273.7 |
| Highest reference (MHz) | 816.2 | 660.7 | 949.6 | 1104 / 885.1 / 1308 |
| Least band overlap (%) | 39.3 | 25.3 | 43.5 | 29.4 / 20.1 / 41.4 |
| Tap swing spread (%) | 2.09 | 1.44 | 1.36 | 1.85 / 3.23 / 1.63 |
| Stage delay spread (ps) | 1.25 | 1.41 | 1.55 | 1.04 / 1.69 / 2.35 |
| Tail margin at the band ends (mV) | 62.1 | 2.6 | 123.0 | 67.8 / 14.0 / 122.7 |

The extracted line is 25 to 35% slower at the top of band 0, and at ss it no longer reaches 800 MHz. The split of that loss and the three attempts to win it back are in failure note delay_line-drawn-band0-top-ss. Until the line reaches 800 MHz at ss on its extraction, signoff/kaytap.toml keeps simulating the line's schematic (signoff/pending, layout_delay_line). One loop bench at tt on the extraction (signoff sim with the cell's layout key, run xloop-tt) locks in band 0 from its start 54.9 ps off, with 2.26 ps of static phase error, 0.91 ps of sampling clock spacing error, 12.40 mW and 8.62% between the model and the transistor loop. The model's fit on the extraction gives 4.87 MHz of bandwidth and -0.933 ns/V of line gain there, against 5.11 MHz and -0.988 ns/V on the schematic. Its closed run took 1287 s of CPU and the bench 1651 s. At ff (run xloop-ff) it locks too, with 2.26 ps, 1.88 ps, 13.63 mW and 6.32%, but the bench took 2030 s of CPU. At ss (run xloop-ss) the model's fit gave no start, because band 0's readings at the top of the window did not fall with vctl (740.3 ps at 1.040 V against 706.0 ps at 1.026 V), so the bench searched its own start, 139.7 ps from lock, and after 147 cycles the loop had not locked (17.3 ps of phase error, vctl still moving 7.3 mV, 2036 s of CPU). The three runs ran side by side on this machine. So on the extracted line the loop bench needs the two-run form at ss and ff, a model fit that copes with band 0's top at ss, and a start near lock, before it can go into CI.

At tt the extracted line's 622 MHz point lies in band 0 at about 0.870 V (the model bench's line readings on the extraction: 832.3 ps at 0.84 V and 757.7 ps at 0.92 V, run xmodel-tt), where the schematic's lay in band 1. The taps testbench in signoff/line.toml now runs there on the extraction. Its 30 samples read 11.3 to 48.4 ps of spacing error, all outside 10 ps (clean-clone CI run of commit ce2ef31); the first four read 16.0 to 48.4 ps with the line's delay within 1 ps of the scaled lock (run xtaps4). The cause is the tap offset of Mismatch, which the layout does not change. A sample took about 224 to 248 s, four at a time on this machine, and 272 to 364 s in CI.

## Known shortfalls

- At the ss crossing (ss, -40 C) tap_swing is 8.24% and stage_delay 3.83 ps (run cross-line-ss_cold). The 622 MHz point lies in band 0 there at only 0.81 mA of line current (K_DL -2.10 ns/V), where the stage limits softly, and tap 0 swings 13% below tap 3 because the dummy loads are too heavy in that corner (16% before the second dummy lost half of its 25 fF). An AC run at the point gives a dummy output of 128 fF and 0.444 mS against 101 fF and 0.287 mS for a tap: the converter's inverter is weak at ss and cold, while the triode nfet of the dummy load is at its lowest resistance when cold. A dummy load that follows the inverter in temperature as well as in process is still needed.
- Tap 4 carries about 5 fF and 0.01 mS more than taps 1 to 3 (the dummy interpolator has both inputs on it), and it is the lowest tap at tt, ss and ff (1.8 to 3.3% under the mean).
- At ff stage 1 is still the slowest stage (203.2 ps) and stage 2 the fastest (198.8 ps), which leaves stage_delay at 2.45 ps against 3 ps. Tap 0 does not yet carry the settled edge of the chain, and a lighter second dummy that would give it also raises tap 0's swing (Stage delays at ff). A dummy chain that delivers both the settled swing and the settled edge is still needed.
- The tail margin at ss is 8.2 mV at band 0's fast end (11.5 mV with the former 1.5 plus 6 Iu and the former bank).
- The swing still falls towards tap 4 at the slow ends of bands 0 and 1 at tt and ff (tap 4 over tap 0 0.89 to 0.95, ten-period runs). The 622 MHz point is away from those ends at the signoff corners, but a die or temperature that puts it at a band's slow end locks at a low current.
- K_DL at the 622 MHz point ranges from -0.88 ns/V (ss) to -1.13 ns/V (ff), and -1.92 ns/V at the ss crossing, so the loop gain varies by about 2.2 to 1 across the four points.
- At the ff_rc_high crossing the 622 MHz point lies in band 0 at 0.74 mA with taps of about 0.25 V pp, and design runs of the testbench's netlist give a stage_delay of 5.37 ps there, the pattern of ff at a lower current. The line testbench itself gives no figure at that crossing, because its ten-period runs end before tap 4 switches every period (Crossings, Line).
