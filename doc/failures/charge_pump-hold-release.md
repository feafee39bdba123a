# charge pump: the down sink comes back about 100 ns after hold is released

In hold the pump pulls the sink's gate (vn, the matching amplifier's output) to vss and turns the amplifier's tails off. When hold falls, the amplifier must slew vn back to about 0.75 V across the 1 pF Miller capacitor with its 10 uA tails, and until it does the down current is missing or wrong.

A design deck of the bias core, PFD, pump and loop filter at tt, with equal clocks on ref_c and fb_c and hold released together with pfd_en at 51.4 ns (plain ngspice, schematic, run me-pumphold), shows vn near 0 V until about 150 ns and above 0.6 V only from 152 ns, so the sink is off for about 100 ns (62 reference cycles). With hold low throughout, vn sits at 0.750 V from the start.

The loop testbench showed it first. Run with hold high until pfd_en rises, as the sequencer does after a preset (run me-loop2-tt, 20 ps steps), the loop pumped vctl down from 0.792 to 0.779 V between cycles 45 and 87 while the line was 50 to 86 ps slow, and only then turned and settled, 139 cycles into the run. The loop testbench therefore keeps hold low, as before, and the recovery stays open.

The fix is to keep vn at its working level through hold, for example with a foot switch under the sink in place of the pull-down on its gate, together with a check of vn's droop over 1 ms of standby at 105 C. Standby exit releases hold one clk_div cycle after pfd_en, so the model's relock figure does not include this recovery yet.
