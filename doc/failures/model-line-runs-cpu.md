# model bench: line runs past their CPU budget

The model bench took 361 (ss) to 978 (ff, -40 C) s of CPU in the clean-clone CI run against 400 s, and the loop bench pays it again. A run of the same form at ff and -40 C took 1093 s, 329 s for band 0's four levels, 397 s for band 1's and 302 s for the lock band's second run, whose first level only repeated a coarse one. The pump deck took 60 s and the hold deck 6 s. Each level cost 24 to 28 cycles at 3.3 to 4 s a cycle, and the time step sat at its 32 ps ceiling for only a quarter of the steps, so a coarser step would have saved little. KLU in place of Sparse saved 7% on a 10-cycle test.

The line is now read in one ngspice run in pipe mode. The bench stops the transient, sets vctl and the band with alter and resumes, so that each level is placed from the readings before it, and a level ends as soon as its read cycles have settled. Band 1 is not read where band 0 holds the lock point, and the lock band's second run is gone. The pump deck's step may now grow to 200 ps once its clocks stop.

At ff and -40 C the present form still takes 449 s (run cpu-model-ff3), 420 s of it in 111 line cycles at 3.8 s a cycle. Near the lock point there the line's rising and falling delays ring by about 60 ps with a period of 8 to 9 cycles, and their mean by about 15 ps, so a pair level and the slow-side level run to their most cycles without settling, and K_DL read from five cycles of each moves by 15% from run to run (-0.92 and -1.08 ns/V in two runs, against -0.80 ns/V from a 123 mV secant in the earlier form). That corner stays open.
