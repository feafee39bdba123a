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
     - PFD arming deck at three release points (doc/pump.md), the behavioural loop (doc/behavioural-loop.md), and the transistor loop from preset with pfd_en released at three points of the period at tt (doc/loop.md). The releases at 450 and 800 MHz and the standby-exit sweep are not run yet.
   * - R3
     - A toggling early bit never settles in a noiseless first-order loop, so locked never asserts.
     - high
     - Window flops at plus and minus t_w with a sticky outside flop, and two vctl comparators for the band search.
     - Sampler bench, 50% point of each flop at tt, ss and ff, and row lock_window. The cocotb case with a static offset is not built yet.
   * - R4
     - Standby drew about three times its 150 uW.
     - high
     - Standby turns off the pump sources, replica OTA, converters, samplers, interpolators and buffers, and runs the core at 20 uA.
     - Not built yet: the standby bench is pending.
   * - R5
     - The loop sets D to T minus tap 0's high time, so 1% of reference duty error is 16 ps of line error.
     - high
     - A duty-cycle corrector on tap 0, and the phase error measured at the taps.
     - Loop run at tt with a 48/52 reference: D is 20.0 ps above T/2 against 20.7 ps at 50/50 (doc/loop.md), and the dcc bench at tt (doc/refpath.md). The dcc's residual on tap 0 is 12 to 19 ps, above its 3 ps budget, and the runs at ss and ff are not made yet.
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
     - The loop bench prints cpu_s and start_cpu_s at every corner, recorded in doc/loop.md. tt and ss stay under 30 minutes a corner. ff takes about 50 minutes, and its two-run form is not built yet (pending).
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
     - Not built yet: the model and its agreement row are pending. The loop bench already starts 50 ps from lock and writes the per-cycle error for that comparison.
   * - S2
     - Standby stops tap 0, so a dcc that loses its trim leaves D wrong by the duty error after exit for microseconds, while the PFD and the sampler see aligned edges.
     - medium
     - The dcc leaves its trim node high-impedance in standby, so the correction is held on its capacitor. Relock is counted from the release of standby and includes the dcc's recovery.
     - dcc hold run (doc/refpath.md). The relock row is pending with the model.
   * - S3
     - Search keeps the first band where vctl_low is clear, however little range is left, so a die that locks hot near the end of a band loses lock when it cools, and track has no way back to search.
     - medium
     - The vctl_low trip leaves the temperature and supply drift in reserve, the bands overlap to match, and track returns to search on loss of lock.
     - Not built yet. The line drifts at most 22 ps over -40 to 105 C at a fixed vctl (line_temp, doc/line.md), and the vctl window itself holds no reserve, so the band search must take a band only where its slow end lies 30 ps or more beyond T/2, which the measured overlap of 28% or more allows. That rule and the return to search belong to the logic, which is pending.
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
