# charge pump: the down sink came back about 100 ns after hold was released

In hold the pump pulled the sink's gate (vn, the matching amplifier's output) to vss, its bias buses nb and pbl to the rails, and turned the amplifier's tails off. When hold fell, nb had to charge from the 10 uA unit (about 50 ns), pbl could only follow nb (about 120 ns), and the amplifier then slewed vn back across the 1 pF Miller capacitor, so source and sink were both off for about 60 reference cycles and came back unequal. A design deck of the bias core, PFD, pump and loop filter at tt (1 ms of hold, then release, run pump3-long/Ptt27) shows vn within 20 mV of its working level only 113 ns after hold fell. The loop testbench showed it first: with hold high until pfd_en rose (run me-loop2-tt) the loop pumped vctl the wrong way for 40 cycles and settled only 139 cycles into the run. The same run showed that with hold low the loop locks normally, so the loop testbench kept hold low.

Fix: hold now stops every current without moving a gate. The source banks and amplifier tails are cut at their drains, both sinks share one foot, the bias buses are cut from their diodes and float on their gate capacitance, and they reconnect about 40 ns after the release, once the diodes have restarted. In the same deck vn is within 20 mV 3.0 ns after hold falls, and the sink's current is within 5 % of the source's from the second reference cycle (run pump3-long/Ftt27). A loop run with hold released at pfd_en (run pump3-loop-tt) pumps the right way from the first cycle and locks as with hold low. Two earlier attempts failed (notes on the pump's virtual rails and on the sink's drain cut).
