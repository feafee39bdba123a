Design review
=============

Each review below worked concrete cases through the plan or the design. In the first two the plan was read before design work, each fault held for the plan, and the plan was changed before any circuit was drawn. The last column names the row, bench or run that covers the case, or says plainly that it is not built yet or still in progress. Rows are those of ``signoff/kaytap.toml``, except tap_spacing, which moves to the line's own configuration of kind analog. Items not yet met or built stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R times C moves to 1.35 of typical at ss and 0.72 at ff, so a line of 520 to 1390 ps misses 800 MHz at ss and 450 MHz at ff, and binary bank steps leave 4% overlap.
     - high
     - Typical line of 455 to 1540 ps, three thermometer MIM segments in geometric ratio, 1.5 a band at the worst corner.
     - Rows ref_min, ref_max and band_overlap on the line bench at tt, ss and ff.
   * - R2
     - A pfd_en release between the feedback edge and the next reference edge pairs the wrong edges and pumps to the minimum delay for ever.
     - high
     - The PFD is armed by a flop on the falling edge of ref_c.
     - PFD arming deck at three release points (PFD, charge pump and loop filter, Arming), the behavioural loop (Behavioural loop), and the transistor loop from preset at tt with pfd_en released at 0.10, 0.45 and 0.80 of a period at 450 MHz and 800 MHz, and at 0.68 at 800 MHz, where the release falls between the feedback and the reference edge (runs ``arm-450-*-tt`` and ``arm-800-*-tt``, Closed loop, Start-up from preset and the arming flop). Every release locked with no wrong pairing. The standby exit at tt with pfd_en at 0.10, 0.45 and 0.80 of a period also locked (runs ``pump3-exit-*``, Closed loop, Standby exit). The releases at ss and ff are not run yet.
   * - R3
     - A toggling early bit never settles in a noiseless first-order loop, so locked never asserts.
     - high
     - Window flops at plus and minus t_w with a sticky outside flop, and two vctl comparators for the band search.
     - Sampler bench, 50% point of each flop at tt, ss and ff, and row lock_window. The logic bench's static offset cases (plus and minus 10 ps, locked asserted and held) around the sampled model, rows logic_bench and logic_cases (Logic, Logic bench).
   * - R4
     - Standby drew about three times its 150 uW.
     - high
     - Standby turns off the pump sources, replica OTA, converters, samplers, interpolators and buffers, and runs the core at 20 uA.
     - The standby bench and row power_standby at tt (see L4 and M4).
   * - R5
     - The loop sets D to T minus tap 0's high time, so 1% of reference duty error is 16 ps of line error.
     - high
     - A duty-cycle corrector on tap 0, and the phase error measured at the taps.
     - The dcc bench at tt, ss and ff with 48/52, 50/50 and 52/48 references, row dcc_duty (Reference buffer and duty-cycle corrector, Results). See L3 and M2.
   * - R6
     - Taps 0 to 3 carry two interpolator pairs and tap 4 none, and a tail-weighted pair's load follows its code.
     - medium
     - Every tap carries the next stage, two interpolator pairs and a converter, and the interpolator steers drain currents at a constant tail.
     - The top level (a dummy interpolator on tap 4, a converter on every tap). The taps bench runs with real interpolators at code 8 on every tap (M1); code 0 is not run.
   * - R7
     - A reset path of kit cells is 0.4 to 0.8 ns at ss, and channel-length modulation mismatches the pump by about 3%.
     - medium
     - An OTA matches the down current to the up current at the actual vctl, and the reset path is 250 ps or less.
     - Pump bench: up and down current at both ends of the vctl window and the PFD reset pulse.
   * - R8
     - At ss, -40 C and 1.71 V the threshold sum nearly reaches the supply.
     - medium
     - The stage is sized at that crossing and the line bench prints the tail's Vds margin.
     - ``signoff sim signoff/kaytap.toml line --corner ss --at temp=-40``, recorded in Delay line, Results.
   * - R9
     - The closed transistor loop could pass 30 minutes a corner.
     - medium
     - Start about 50 ps from lock, take a 50 ps step, about 300 cycles, and time the first typical run.
     - The loop bench prints the CPU time of the model's block runs and of the closed run at every corner (Closed loop, CPU time), and the README records the longest bench and CI's wall time. See L8 and M8.
   * - R10
     - A 4-bit code stops at 15/16, so the cell cannot make its own 16th step.
     - low
     - The pi bench takes the wrap step from a second interpolator on the next tap pair at code 0.
     - pi bench, row pi_dnl.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a 50 ps reference step only one comparison sees the step, and the pump's correction is a times 50 ps. A model with zero or reversed loop gain then differs from the transistors by 5 to 15% of the step and passes a 20% limit.
     - high
     - Compare the model with the transistors on the decay of a sustained error, the run's initial line-delay error of about 50 ps, normalised to that error.
     - Row model_agreement: the loop bench compares the decay of its run's initial error with the model's (``model.model_error_pct``), whose tests make zero, half, double and reversed loop gain each fail 20% (Sampled loop model, Comparison with the transistor loop; Closed loop, Comparison with the model).
   * - S2
     - Standby stops tap 0, so a dcc that loses its trim leaves D wrong by the duty error after exit for microseconds, while the PFD and the sampler see aligned edges.
     - medium
     - The dcc leaves its trim node high-impedance in standby, so the correction is held on its capacitor. Relock is counted from the release of standby and includes the dcc's recovery.
     - Bench dcc_hold (trim leakage at 105 C, Reference buffer and duty-cycle corrector, dcc_hold testbench), and row relock, which counts the dcc's recovery after standby in the model (Sampled loop model, Relock), though with the dcc's typical figures at every corner (M7). The logic bench's case of 1 ms of standby at 105 C and relock.
   * - S3
     - Search keeps the first band where vctl_low is clear, however little range is left, so a die that locks hot near the end of a band loses lock when it cools, and track has no way back to search.
     - medium
     - The vctl_low trip leaves the temperature and supply drift in reserve, the bands overlap to match, and track returns to search on loss of lock.
     - The logic's band search takes a band only where vctl settles inside the monitor's search trips, which sit inward of the outer trips (Logic, Band search; PFD, charge pump and loop filter, vctl monitor), and track returns to search on loss of lock. The logic bench's cases of a lock made at 105 C held through a ramp to -40 C and the reverse ramp, row logic_bench (Logic, Logic bench), on the tt, ss and ff sets. The ramp from 105 to -40 C loses lock at every corner, because band 1 has almost no gain at its slow end, and stays a listed miss (pending item logic_corner_sets).
   * - S4
     - The static phase error was signed with only an upper limit, so a line that settles 60 ps too fast passed.
     - high
     - phase_error_ps is the absolute value of tap 4 rising minus tap 0 rising minus T/2.
     - Loop bench, with tests of early and late edges in tests/test_loop.py.
   * - S5
     - The line bench reported the references that the line reaches, while the search accepts only those that lock between the monitor's trip points.
     - medium
     - ref_min, ref_max and band_overlap are measured between the monitor's worst-case trip points.
     - Line bench, rows ref_min, ref_max and band_overlap.

Review of the first loop
------------------------

The first closed loop was reviewed from its netlists and from the tt loop's own waveforms. The cases below were found there, each shown by a run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The line did not regenerate its swing under its real tap loads. At tt in lock the swing fell from 0.306 V at tap 0 to 0.167 V at tap 4, stage 1 absorbed tap 0's duty error, and the interpolators on taps 2 and 3 saw a 24% smaller swing, which the output buffers turned into 26 ps of skew.
     - high
     - A cross-coupled pfet pair beside the diode loads, three dummy stages with tap-like loads before tap 0, and bands re-sized. An output buffer whose delay hardly follows the swing.
     - Line bench rows tap_swing (5%) and stage_delay (3 ps) at the 622 MHz point at tt, ss and ff (Delay line, Results), bench buffer (Phase interpolator and output buffer, Output buffer), and the loop bench's row output_spacing (12.6 ps) at every corner.
   * - L2
     - The PFD and pump gave zero net charge only with fb_c 11 ps after ref_c, because up and upb drove W=16 PMOS steering gates while dn and dnb drove W=4 NMOS gates.
     - high
     - Matched drivers and equal loads on both sides of the PFD, and a copy of the lock sampler's input stage on fb_c.
     - Pump bench, row pfd_null_skew (3 ps) at tt, ss and ff (PFD, charge pump and loop filter, Null skew).
   * - L3
     - The dcc nulled the mean of tap0p minus tap0n rather than the crossing duty, left tap 0 20 ps high and had not settled within the run.
     - medium
     - The dcc senses the crossing duty through a limiter chain, with an input stage on every tap so that the taps stay equally loaded.
     - The dcc bench with 48/52, 50/50 and 52/48 references on the real line, row dcc_duty (3 ps) at tt, ss and ff (Reference buffer and duty-cycle corrector, Results). The dcc now trims the gate bias of the last dummy stage, which holds at DC, and the loop bench's lock row at tt (Closed loop, Results). These hold without mismatch only (M2).
   * - L4
     - Standby drew 1.38 mW against 150 uW: the output buffers and the pump's matching amplifier had crowbar paths in their parked states, and no divider or the vctl monitor was ever switched off.
     - high
     - The pump's hold cuts every current (PFD, charge pump and loop filter, Hold). Every divider has a foot switch on line_en, the vctl monitor has an enable, and a pfet switch now feeds the output buffers' mirrors, whose parked state still passed 148 uA a buffer (failure note output_buffer-standby-mirror-crowbar).
     - The standby bench with the supply current of every block, row power_standby: 68.3 uW at tt on the schematic (run main-standby-tt), of which 19.5 uA is the bias core and 7.4 uA the reference buffer.
   * - L5
     - The preset switch leaked 26 nA at tt and 204 nA at ff into vctl at 105 C, which took the held filter to the rail within 140 us.
     - high
     - A T-switch whose middle node is held outside preset.
     - Bench hold at 105 C on tt, ss and ff, row held_droop (PFD, charge pump and loop filter, Results), whose droop the model's relock row also uses.
   * - L6
     - The line and pi benches loaded the taps with bare gates, so the line ran 9% faster than in the loop, and the pi bench fixed band and vctl at every corner.
     - medium
     - The real converters, interpolators and dcc inputs on every tap in the line, dcc and pi benches, and the pi bench finding its band and vctl at its corner.
     - Line bench and pi bench at tt, ss and ff (Delay line, Results; Phase interpolator and output buffer, Results).
   * - L7
     - The cell lists named the parents delay_line and kaytap beside their children, which would hide a drawn line.
     - medium
     - The drawn line is one cell, delay_line, with its dummy, line and end stages, load banks, band decode and replica bias (spice/delay_line.sp, the replica on its own supply pin vddr). signoff/kaytap.toml lists leaf cells only, and the loop decks include spice/kaytap.sp themselves. The cell's estimated vbn load is gone; the tap wires to the converters and interpolators outside the cell keep theirs.
     - ``signoff run signoff/line.toml --only drc,lvs,pex,faults``: DRC clean in Magic and KLayout, LVS match, extraction, and the layout fault caught by LVS. The taps bench in signoff/line.toml runs on the extraction (run xtaps4, and CI). signoff/kaytap.toml does not take the extraction yet, because the extracted line reaches only 660.7 MHz at ss (run x0-line-ss, failure note delay_line-drawn-band0-top-ss), so the loop's netlist still shows the schematic line (pending, layout_delay_line).
   * - L8
     - At ff the loop's operating point failed, ngspice's transient fallback dropped the ``.ic`` on vctl, the run started from vctl = 0, and it took 50 CPU minutes.
     - medium
     - pfd_en held low until cycle 44 so that the operating point converges, the pump holds the start vctl and the line's start ring dies out, a refusal of any run that fell back to the transient operating point or started more than 5 mV from its start vctl, no phase step, a 20 ps maximum step, and the model's line curves read in one ngspice session.
     - The loop bench prints the first cycles' errors, initial_error_ps and its CPU time at every corner (Closed loop, Start check and CPU time), with tests of the start check. The README records CI's wall time. The loop at ff took 1765 s of CPU with the model's fit in the CI run of commit cea94ea, within 30 minutes, but 2110 s in the review's CI run of commit 7095440, so its margin is not settled (M8).


Review of the corners
---------------------

The loop as it locked at tt, ss and ff in the CI run of commit 7095440 (1.8, 11.5 and 4.1 ps of static phase error, read again from its waveforms by a script of the review's own) was reviewed from its netlists and notes, and the line and the dcc were run under fixed-seed mismatch, which no bench of the project does yet. Every run below is of the schematic. The start-up of the bias core and the replica, the PFD's reset and the harmonic guard were read and found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every tap carries about 23 mV sigma of DC offset. In 30 fixed-seed mismatch samples of the line bench's netlist (tt, band 1, vctl 0.80 V, an operating point with the gates balanced by a static clock) the taps' differential offsets were 21 to 25 mV sigma, worst -60 and +59 mV. The stage's DC gain of about 7.7 turns about 3 mV of input-referred offset into that, and the edges of about 1 V/ns turn each mV into about 1 ps. A 50-period transient of two samples gave stage delays of 145 to 262 ps and tap duty errors of -31 to +97 ps, so tap_spacing (10 ps, 30 samples) would fail in almost every sample.
     - high
     - A slow offset servo per stage, from the stage's outputs into its own two gate biases, nulls each tap's mean and leaves the DC gain that regeneration needs (P1). The spacing error is split into its parts first, and larger devices or steeper edges are used only where band 0's fast end at ss keeps its headroom (P5). The split is done (Delay line, Mismatch: DC gain 5.44, 3.75 mV input-referred, 20.4 mV at the tap). Three servos were tried and none is in the line (failure notes ``offset_servo-*``): a fast one rings with the line's start, and a slow one keeps only the static null.
     - Row tap_spacing (10 ps, 30 samples) on bench taps, with the real tap loads and the dcc closed around tap 0, in the line's configuration of kind analog: on the schematic line before it is drawn and on the extracted line after. The bench runs (benches/taps.sp, kaytap.taps with tests) and the row is unmet: on the schematic the 30 samples read 5.78 to 90.4 ps (CI run of commit aeec0fc), and on the extracted line, where it now runs, the 30 samples read 11.3 to 48.4 ps (clean-clone CI run of commit ce2ef31). It stands on the pending list with its split.
   * - M2
     - The dcc nulls tap 0's duty at its own offset. The dcc bench at tt with 8 fixed-seed mismatch samples (7 finished) settled in every sample but left tap 0's duty error between -41 and +1.3 ps, the same for the 48/52, 50/50 and 52/48 references, against 3 ps (0.1 to 0.4 ps without mismatch). The first limiter pair (pfet W = 8 L = 0.15) alone has about 7.6 mV sigma, about 11 ps. The static phase error takes tap 0's duty in full and the 135-to-180 degree spacing 1.75 times (R5).
     - high
     - Offset cancellation in the sense chain by chopping at a rate tied to the dcc's speed, every reference cycle, so that the chopping ripple on tap 0's duty stays within 0.6 ps (P4). A large-area stage behind a small front end is dropped, since the front end's offset would stay at tap 0. The split by stage is done (Reference path, dcc: the OTA and the second limiter are as large as the front end). One chopper was tried and failed on unequal chop halves (failure note dcc-chopper-unequal-halves).
     - The taps bench runs with the dcc closed around tap 0, so the dcc's mismatch counts in row tap_spacing (in progress, as M1). Row dcc_duty on the dcc bench runs without mismatch only. The chopped sense chain is not built, and the pending item dcc_offset stands.
   * - M3
     - Every tail gate is vbn against its own source, so 1 mV of local vss shift moves a tail current by about 1.7% and a stage delay by about 1.7 ps. The line draws 1.45 mA at the 622 MHz point at tt and up to 2.9 mA at band 0's fast end, so a 2 um metal 1 rail along 200 um of stages, fed from one end, rises about 9 mV at the far end, about 15 ps of spacing gradient that a capacitance-only extraction never shows.
     - high for the drawn line
     - Supplies drawn so that no more than 0.3 ohm of vss lies between any two tails and the replica, figured from the drawn metal, or tails that carry a mirrored current rather than a shared gate voltage. The vss bus is metal 2 to 5 stacked, 10.7 um high, under every tail and the replica's tail along the whole cell.
     - ``make layout`` figures the vss resistance between every pair of tails and the replica's tail from the drawn metal (a ladder of the stacked bus with the kit's sheet and via resistances, tests/test_layout_vss.py) and stops above 0.3 ohm. The worst pair is the end stage to the replica at 0.252 ohm, neighbouring stages 0.081 ohm (Delay line, Layout, beside the taps bench's figure).
   * - M4
     - With the output buffers' and the pump amplifier's crowbar paths gone, standby still draws about 116 uW of static bias before the divider and the logic: the replica's reference and gate-bias dividers (about 20 uA), the vctl monitor's divider and three half-unit branches (about 20 uA), the top level's buffer trim divider (4.5 uA) and the 20 uA core. The TSPC divider and the reference buffer's first inverter still toggle at 622 MHz, so with the logic little or nothing of 150 uW is left.
     - medium
     - Every divider and branch that relock does not need is gated, and a standby of the pin stops the reference into the divider through a flop retimed on the reference, so the pin's fall restarts clk_div at once (Logic, Clock stop). The logic's share with its clock stopped is 0.0022 uW from the flow's power report at tt (run flow-make2).
     - The standby bench, row power_standby (run main-standby-tt, 68.3 uW). Relock on transistors through the gated exit at tt, ss and ff at 105 C with pfd_en at three points: 150.1 to 180.8 ns, all locked (runs ``relock-*``, Closed loop, Standby exit).
   * - M5
     - The specification names nfet_01v8, pfet_01v8 and res_high_po for the circuits and cap_mim_m3_1 for the banks, but the pump (xm39, xm40, xm49, xm50) and the dcc (xm34, xm38) use pfet_01v8_lvt.
     - medium
     - Redesign those branches with the specification's devices. Done: the pump's amplifier pairs are pfet_01v8 at L = 0.15 um and the dcc's trim followers pfet_01v8 W = 8 L = 0.15 (PFD, charge pump and loop filter; Reference path).
     - The pump bench's rows pfd_reset, pump_match and pfd_null_skew, the hold bench's row held_droop and the dcc bench's row dcc_duty at tt, ss and ff, met in runs ``pump4-*``, ``dcc-fol-*`` and ``v1-dcc-*``, and in CI. The pump at the top of the window at ss -40 C is weaker (pending item pump_window_top).
   * - M6
     - The logic bench runs on parameters of an older loop. Its cases file carries the line's bands from before the shared gate-bias divider and the pump and filter of an earlier model, with no pump gain and no bias lag (about 1.4 times slower than the fitted model), names no recorded run, and only its tt set is run against the RTL.
     - medium
     - Write the parameter sets from a recorded model run at each corner with a generator committed beside them, and run the RTL against every corner's set. Done: the sets come from the record runs model-rec5-tt, model-rec5-ss and model-rec5-ff on the line of commit 1fc0d18 (before commit 1deaaa5 made the line one cell and dropped vbn's 30 fF wire estimate), with each band fitted through the window ends that the line bench read on that line and given the period slope that the stages' input coupling causes (Logic, Logic bench).
     - The logic bench's cases on the tt, ss and ff parameter sets, rows logic_bench and logic_cases, 69 cases in all. Every case passes on every set (run trip-logic2). The hot-to-cold temperature ramp failed at every corner until the monitor's low search reserve went from 39 to about 90 mV, because the bands flatten near the low trip. The sets' single period slope per band still leaves band 1 43.6 ps off the line bench's 622 MHz point at tt (pending item logic_corner_sets).
   * - M7
     - window_s, dcc_step_s and dcc_tau_s in the model are typical values at every corner and never fitted, so the relock row reads 117.4 ns, the sequencer's exit wait, at every corner, and the held dcc trim's drift (up to -2.4 mV at ff, 1.71 V and 105 C, about +25 ps of tap 0) never reaches it.
     - medium
     - Fit them from the dcc and dcc_hold benches at each corner, or give the relock row a measured standby exit at each corner. A fit of dcc_step_s and dcc_tau_s from a dcc deck of the model bench and the dcc hold deck was built, but its recovery check failed on the present dcc and line, so it is not in the model bench (pending item model_dcc_fit).
     - Row relock at tt, ss and ff with corner-fitted dcc figures. Not built: relock still uses the typical figures. The standby exit was run on transistors at tt, ss and ff at 105 C instead (150.1 to 180.8 ns, runs ``relock-*``, Closed loop, Standby exit), from a dcc balanced on the static line, so the held trim's 1 ms drift is not in those runs either.
   * - M8
     - The ff loop run has no CPU margin. In the review's clean-clone CI run of commit 7095440 the loop bench at ff took 2110 s of CPU (500 in the model's fit, 1610 in the closed run), past 30 minutes, where the run of commit ab4b79b had recorded 1762 s. CI took 4.0 CPU-hours in all (45.8 minutes on 8 cores), which would pass 120 minutes on 2 cores.
     - medium
     - The two-run form at any corner whose closed run nears 30 minutes, shorter line, pump and pi benches (14, 9 and 8 CPU minutes a corner), and a CPU budget for the whole of CI. The ff closed run is now 130 cycles at 10 ps steps (741 s, run loopcpu-D-ff), and the pump bench takes 39% of its CPU; the line and pi benches take 79 and 83% (pending item bench_cpu).
     - The README's record of each bench's CPU and of CI's total CPU from a clean-clone run. In the clean-clone CI run of commit cae1faa the loop bench took 1906 to 1968 s of CPU a corner and CI 66 minutes and 7.25 CPU-hours. The taps bench now steps at 20 ps (about 60% of its CPU, figures within 0.4 ps), the closed run is 130 cycles at tt and ff and 150 at ss (each 20 to 25 cycles past its first lock), and CI runs the two configurations side by side. In the clean-clone CI run of commit aeec0fc the closed runs took 1023, 1080 and 1010 s of CPU and the loop bench 1304, 1434 and 1648 s at tt, ss and ff, within 25 and 30 CPU minutes, so the two-run form is not needed; CI took 39 min 40 s and 5.15 CPU-hours, about 1.3 times the review's 4.0 with the 30 taps samples added, which would still pass 120 minutes on 2 cores. The line and pi benches are not halved (pending item bench_cpu).

Review of the plan's change after the corners
---------------------------------------------

The plan's change for M1 to M8 (kaytap architecture, After the corners) was reviewed by working cases through it by arithmetic before any of its work began. Each fault below held for the change, and the plan was changed for it. These are faults of the plan, so their last column names the row or bench that will show the fix, none of which has run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A frequency-independent load cannot lower the DC gain and keep the line regenerating. At tt, band 1 and the 622 MHz point a stage must give about 50 degrees, so a resistive load that sets the DC gain at sqrt(2) leaves a gain of 0.90 at 622 MHz, 0.75 with the tap loads' 0.21 mS and 0.6 a stage after the 0.8 coupling divider, and tap 4 would swing about 13% of tap 0. Unity gain at 622 MHz alone needs a DC gain of about 2.7, and vctl would then set only a sixth of the stage's conductance.
     - high
     - The resistive load is struck from the plan. Each tap's mean is nulled by a slow servo per stage (M1), whose own offset referred to the tap carries the crossing budget.
     - Row tap_spacing on the taps bench (in progress, as M1), and the line bench's rows tap_swing and stage_delay, which must still hold with the servo in place. The servo is not built yet.
   * - P2
     - The mismatch budget spent all of 10 ps on tap offsets. 2 ps sigma per crossing gives 2.8 ps per spacing, 3.5 sigma at 10 ps over 240 spacings, so about one run in ten fails before the tails (0.69 mV sigma, about 1 ps a spacing) and tap 0's duty are counted.
     - high
     - A root-sum budget per spacing: 1.3 ps sigma of crossing shift per tap, 1.0 ps of stage delay and 0.6 ps sigma of tap 0's duty, 2.3 ps in all, for a worst near 7 ps in 30 samples.
     - Row tap_spacing on the taps bench (in progress), which holds the sum. No bench prints the split into the three parts yet.
   * - P3
     - The taps bench as first ordered could not run within its CPU aim. The line bench's netlist takes 2.3 to 3.1 CPU minutes for the 50 periods in which the line's start ring and the dcc settle, and a search per sample would take 5 to 6.5 minutes, 2.5 to 3.3 CPU-hours for 30 samples, run again in a second configuration. A search for 804 ps would also read the dcc's share of the 135-to-180 degree spacing once instead of 1.75 times.
     - high
     - tap_spacing is held once, in the line's configuration of kind analog, and leaves the models configuration. Each sample runs once near the 622 MHz point with no search of its own, its spacings reckoned in the loop's frame (tap 4 falling one period after tap 0 rises), at about 3 CPU minutes a sample.
     - The taps bench in the line's configuration, 64 periods a sample with no search, and tap_spacing in signoff/line.toml only. Its CPU a sample is in the README.
   * - P4
     - The dcc cures first named do not reach its share of the budget. A large-area stage behind a small front end leaves the front end's 7.6 mV at tap 0, and chopping at clk_div leaves 0.22 to 0.66 of the offset as a ripple on tap 0's duty, because the dcc's time constant is 5 to 9 cycles. Slowing the dcc to 25 to 50 cycles would let it settle only after 75 to 150 cycles, past the loop run's length.
     - high
     - M2's fix chops at a rate tied to the dcc's speed (every reference cycle keeps today's speed) and drops the small front end.
     - The taps bench with the dcc closed around tap 0 (in progress, as M2), and row dcc_duty at tt, ss and ff on the chopped dcc. The chopped sense chain is not built yet.
   * - P5
     - Band 0 has no bank, and each fF added at a tap costs about 1% of ref_max there. Doubling the pair's gate area with its coupling capacitor would take ref_max at ss from 822 to about 620 MHz, and buying it back needs about twice the top current, about 40% more tail Vdsat against 8.2 mV of tail margin (-30 mV at the crossing ss_rc_low).
     - medium
     - The fast end's headroom at ss is planned before any lever that adds capacitance or current to the signal path. The servo, which adds neither, comes first, and ref_max at ss keeps at least 10% of margin for extraction.
     - Row ref_max on the line bench at ss, which reads 822.0 MHz in the README's results table (CI runs of commits cea94ea and ab4b79b), 2.8% above 800 MHz and so short of the 10% margin, and the line bench's tail_margin_mv, which no row holds (8.2 mV at ss, -30 mV at ss_rc_low in Crossings, Line). With band 0's top current raised to 8.7 Iu on W = 64 tails, which adds no capacitance at a tap, ref_max at ss reads 885.1 MHz, 10.6% above 800 MHz, with 14.0 mV of tail margin (run rs1-line-ss, Delay line, Results). ss_rc_low was not rerun.

Review of the drawn line
------------------------

The drawn line, clean in DRC and LVS, extracted and with its taps bench on the extraction, was read from its netlist, its tap loads, the dcc and the failure notes, and a short DC-coupled chain of kit devices was simulated on ideal tap capacitors. These cases are why the plan gives the line a second design (kaytap architecture, After the drawn line).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit scales nfet_01v8's threshold mismatch with device size (1.24 at the pair's W=16 L=0.25, 1.42 at L=0.15) but not pfet_01v8's, so the pair's share of the offset split is 2.9 mV rather than 2.37 mV and the stage's input-referred offset about 4.1 mV rather than 3.75 mV.
     - medium
     - Every split under mismatch takes the scaling from the model card.
     - Not yet covered. The split in Delay line, Mismatch (Where the tap offset comes from) still gives the unscaled figures. The line's second design will split its offsets with the kit's scaling and check the split against the taps bench's samples, and it is not built yet.
   * - D2
     - On the extraction band 0 at ss needs 568 ps for 10% of margin over 800 MHz against its 756.8 ps, which takes 2.1 to 2.9 times the current with no tail headroom to spare, while 10 ps of spacing in 30 samples would take about 75 times today's device area, whose capacitance slows the line further.
     - high
     - A second design of the stage (kaytap architecture, After the drawn line).
     - Row ref_max on the extraction at ss, 660.7 MHz (run x0-line-ss), with the three attempts of failure note delay_line-drawn-band0-top-ss, the best at 780 MHz, and row tap_spacing in signoff/line.toml, 11.3 to 48.4 ps in 30 samples on the extraction (clean-clone CI run of commit ce2ef31). Both are on the pending list (layout_delay_line, tap_spacing). The second design is not built yet.
   * - D3
     - The headroom that ruled out DC-coupled gates is that of diode loads, since a stage that swings down from vdd on triode pfet loads keeps its gates near 1.57 V at balance and its tail at 0.62 V of Vds against 0.13 V of Vdsat at ss, -40 C, 1.71 V and 350 uA.
     - medium
     - Triode pfet loads on a vbp that a replica sets, a diode kept only as a clamp (at 0.4 to 0.6 V of swing a symmetric load's diode carries almost nothing anyway), and no coupling network.
     - The line bench prints the tail margin at ss for the present diode-loaded stage (14.0 mV on the schematic, run rs1-line-ss, and 2.6 mV on the extraction, run x0-line-ss). The line's second design will print it at ss hot and cold for the triode loads, and it is not built yet.
   * - D4
     - Every tap loses about 0.15 mS at tt into the converter's coupling capacitor and self-biased inverter, more than half a stage's own conductance at band 0's slow end, and that loss moves with the nfet corner in a way that the dummy loads cannot follow over temperature, while the dcc's pfet input pairs need a low tap common mode and the interpolators hang 72 fF couplings on the taps.
     - medium
     - Every tap load is an NMOS pair DC coupled to the tap, a capacitance only.
     - For the present loads, AC runs of the line bench's netlist at the 622 MHz point (Delay line, Tap loads), and tap_swing at the crossings, 8.24% at ss_cold, where the dummy loads do not follow the converter (run cross-line-ss_cold, Delay line, Known shortfalls). The capacitive tap loads belong to the line's second design, which is not built yet.
   * - D5
     - Without servos a DC-coupled chain would still read 21 to 35 ps worst of 30 samples, because its 4.1 mV of input-referred offset shifts each crossing by about 3.2 ps sigma and the error grows by about 1.15 at each later stage, and the 30 um2 pairs and 40 um2 loads that 10 ps would need take three times the current and more than 14 mW.
     - high
     - A chopped duty servo on each of taps 1 to 4 beside the dcc on tap 0, which a statistical model of the chain puts near 4 ps worst of 30 samples.
     - Row tap_spacing in signoff/line.toml, with the taps bench's crossing shift of every tap, so far on the present line only (pending item tap_spacing). The duty servos belong to the line's second design, which is not built yet.

Review of the line's second design
----------------------------------

The plan's second design of the line (kaytap architecture, After the drawn line) was reviewed by working cases through it by arithmetic and by small runs of the kit's bias core and of 40 mismatched pfets, before any of its work began. Each fault below held for the plan, and the plan was changed for it. None of the second design is built, so the last column names the row or bench that will show each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With chop halves of 8 reference cycles the ripple budget needs time constants of at least 73 cycles for the dcc and 40 for a servo, so a taps sample would run 200 to 365 cycles (850 to 2080 s on today's extraction, 7 to 17 CPU-hours for 30 samples) and the loop's closed run about twice today's.
     - high
     - Chop from a static divide-by-2 of the reference's rising edges, so that each half is one period and the two are equal by construction, with the demodulator blanked around each swap. A servo time constant of about 10 cycles then fits in 64 periods.
     - The servos' and the dcc's settling in the taps bench, and each bench's CPU in the README, on the line's second design, which is not built yet. The first dcc chopper, whose halves of 1.5 periods came from a dummy tap, failed on unequal halves (failure note dcc-chopper-unequal-halves).
   * - T2
     - The triode loads' current spreads 1.85% at tt and 4.0% at ss, -40 C and 1.71 V in 40 pfets of W=5.3 L=0.15, so the mean of a stage's two loads moves its delay by 1.3 to 2.6 ps sigma, which a servo that trims only their difference leaves in place, and the plan's worst of 30 samples goes from 3 to 5 ps to about 4.5 to 8.6 ps.
     - medium
     - The loads get their own share of the budget, with the area or degeneration that it needs, and their drain capacitance is counted in band 0's top at ss.
     - The split of stage delay sigma by device group in Delay line, Mismatch, and row tap_spacing, on the line's second design, which is not built yet. The present split is of the diode-loaded stage's tap offset.
   * - T3
     - The swing follows the core current times res_high_po, 0.68 to 1.31 of typical over the corners and temperatures, so the taps' common mode runs from 1.32 to 1.69 V, and at ss it falls 0.15 V from cold to hot while the pair's threshold falls only 0.10 V, which leaves the tail about 0.09 V less headroom at ss, 105 C and 1.71 V than at the slow-cold point where it was sized.
     - medium
     - Every tap load takes a common mode of 1.3 to 1.7 V, and the tail is sized, with its margin printed, at ss hot as well as cold.
     - The line bench's tail margin at ss, 105 C and the tap loads' bias at the crossings, on the line's second design, which is not built yet. Today's bench prints the present stage's tail margin (14.0 mV at ss, run rs1-line-ss).
