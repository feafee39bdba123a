Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each fault below held for the plan, and the plan was changed before any circuit was drawn. The last column names the row, bench or run that covers the case, or says that the part is not built yet. Rows are those of ``signoff/kaytap.toml``; items not yet met or built stand in ``signoff/pending``.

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
     - PFD arming deck at three release points (doc/pump.md), the behavioural loop (doc/behavioural-loop.md), and the transistor loop from preset at tt with pfd_en released at 0.10, 0.45 and 0.80 of a period at 450 MHz and 800 MHz, and at 0.68 at 800 MHz, where the release falls between the feedback and the reference edge (runs arm-450-*-tt and arm-800-*-tt, doc/loop.md). Every release locked with no wrong pairing. The standby-exit sweep and the other corners are not run yet.
   * - R3
     - A toggling early bit never settles in a noiseless first-order loop, so locked never asserts.
     - high
     - Window flops at plus and minus t_w with a sticky outside flop, and two vctl comparators for the band search.
     - Sampler bench, 50% point of each flop at tt, ss and ff, and row lock_window. The logic bench's static offset cases (plus and minus 10 ps, locked asserted and held) around the sampled model, rows logic_bench and logic_cases (doc/logic.md).
   * - R4
     - Standby drew about three times its 150 uW.
     - high
     - Standby turns off the pump sources, replica OTA, converters, samplers, interpolators and buffers, and runs the core at 20 uA.
     - Not built yet: the standby bench is pending.
   * - R5
     - The loop sets D to T minus tap 0's high time, so 1% of reference duty error is 16 ps of line error.
     - high
     - A duty-cycle corrector on tap 0, and the phase error measured at the taps.
     - The dcc bench at tt, ss and ff with 48/52, 50/50 and 52/48 references, row dcc_duty (doc/refpath.md). See L3.
   * - R6
     - Taps 0 to 3 carry two interpolator pairs and tap 4 none, and a tail-weighted pair's load follows its code.
     - medium
     - Every tap carries the next stage, two interpolator pairs and a converter, and the interpolator steers drain currents at a constant tail.
     - The top level (a dummy interpolator on tap 4, a converter on every tap). The taps bench is not built yet.
   * - R7
     - A reset path of kit cells is 0.4 to 0.8 ns at ss, and channel-length modulation mismatches the pump by about 3%.
     - medium
     - An OTA matches the down current to the up current at the actual vctl, and the reset path is 250 ps or less.
     - Pump bench: up and down current at both ends of the vctl window and the PFD reset pulse.
   * - R8
     - At ss, -40 C and 1.71 V the threshold sum nearly reaches the supply.
     - medium
     - The stage is sized at that crossing and the line bench prints the tail's Vds margin.
     - ``signoff sim signoff/kaytap.toml line --corner ss --at temp=-40``, recorded in doc/line.md.
   * - R9
     - The closed transistor loop could pass 30 minutes a corner.
     - medium
     - Start about 50 ps from lock, take a 50 ps step, about 300 cycles, and time the first typical run.
     - The loop bench prints the CPU time of the model's block runs and of the closed run at every corner (doc/loop.md), and the README records the longest bench and CI's wall time. See L8.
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
     - Row model_agreement: the loop bench compares the decay of its run's initial error with the model's (``model.model_error_pct``), whose tests make zero, half, double and reversed loop gain each fail 20% (doc/model.md, doc/loop.md).
   * - S2
     - Standby stops tap 0, so a dcc that loses its trim leaves D wrong by the duty error after exit for microseconds, while the PFD and the sampler see aligned edges.
     - medium
     - The dcc leaves its trim node high-impedance in standby, so the correction is held on its capacitor. Relock is counted from the release of standby and includes the dcc's recovery.
     - Bench dcc_hold (trim leakage at 105 C, doc/refpath.md), and row relock, which counts the dcc's recovery after standby in the model (doc/model.md). The logic bench's case of 1 ms of standby at 105 C and relock.
   * - S3
     - Search keeps the first band where vctl_low is clear, however little range is left, so a die that locks hot near the end of a band loses lock when it cools, and track has no way back to search.
     - medium
     - The vctl_low trip leaves the temperature and supply drift in reserve, the bands overlap to match, and track returns to search on loss of lock.
     - The logic's band search takes a band only where vctl settles inside the monitor's search trips, which sit inward of the outer trips (doc/logic.md, doc/pump.md), and track returns to search on loss of lock. The logic bench's cases of a lock made at 105 C held through a ramp to -40 C and the reverse ramp, row logic_bench (doc/logic.md).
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
     - Line bench rows tap_swing (5%) and stage_delay (3 ps) at the 622 MHz point at tt, ss and ff (doc/line.md), bench buffer (doc/interp.md), and the loop bench's row output_spacing (12.6 ps) at every corner.
   * - L2
     - The PFD and pump gave zero net charge only with fb_c 11 ps after ref_c, because up and upb drove W=16 PMOS steering gates while dn and dnb drove W=4 NMOS gates.
     - high
     - Matched drivers and equal loads on both sides of the PFD, and a copy of the lock sampler's input stage on fb_c.
     - Pump bench, row pfd_null_skew (3 ps) at tt, ss and ff (doc/pump.md).
   * - L3
     - The dcc nulled the mean of tap0p minus tap0n rather than the crossing duty, left tap 0 20 ps high and had not settled within the run.
     - medium
     - The dcc senses the crossing duty through a limiter chain, with an input stage on every tap so that the taps stay equally loaded.
     - The dcc bench with 48/52, 50/50 and 52/48 references on the real line, row dcc_duty (3 ps) at tt, ss and ff (doc/refpath.md). The dcc now trims the gate bias of the last dummy stage, which holds at DC, and the loop bench's lock row at tt (doc/loop.md).
   * - L4
     - Standby drew 1.38 mW against 150 uW: the output buffers and the pump's matching amplifier had crowbar paths in their parked states, and no divider or the vctl monitor was ever switched off.
     - high
     - Not built yet.
     - The standby bench and row power_standby, both pending.
   * - L5
     - The preset switch leaked 26 nA at tt and 204 nA at ff into vctl at 105 C, which took the held filter to the rail within 140 us.
     - high
     - A T-switch whose middle node is held outside preset.
     - Bench hold at 105 C on tt, ss and ff, row held_droop (doc/pump.md), whose droop the model's relock row also uses.
   * - L6
     - The line and pi benches loaded the taps with bare gates, so the line ran 9% faster than in the loop, and the pi bench fixed band and vctl at every corner.
     - medium
     - The real converters, interpolators and dcc inputs on every tap in the line, dcc and pi benches, and the pi bench finding its band and vctl at its corner.
     - Line bench and pi bench at tt, ss and ff (doc/line.md, doc/interp.md).
   * - L7
     - The cell lists named the parents delay_line and kaytap beside their children, which would hide a drawn line.
     - medium
     - Not built yet.
     - The drawn line's configuration, pending (layout_delay_line).
   * - L8
     - At ff the loop's operating point failed, ngspice's transient fallback dropped the ``.ic`` on vctl, the run started from vctl = 0, and it took 50 CPU minutes.
     - medium
     - pfd_en held low until cycle 44 so that the operating point converges, the pump holds the start vctl and the line's start ring dies out, a refusal of any run that fell back to the transient operating point or started more than 5 mV from its start vctl, no phase step, a 20 ps maximum step, and the model's line curves read in one ngspice session.
     - The loop bench prints the first cycles' errors, initial_error_ps and its CPU time at every corner (doc/loop.md), with tests of the start check. The README records CI's wall time. The loop at ff takes 1765 s of CPU with the model's fit, within 30 minutes, so no two-run form is needed.

