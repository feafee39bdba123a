# CI: total CPU above the 6.0 CPU-hours of commit ce2ef31

The flow and standby benches came in with commit f300cda, whose clean-clone CI run took 8.02 CPU-hours against 6.0 for commit ce2ef31. The first cut, fewer line cycles in the model bench, was more than taken back by the heavier load of that run.

The second cut moved the line, taps, loop, model, pi, dcc and pump decks to KLU, set the line, pi, dcc and pump testbenches by alter in place of alterparam and a reset before each run, and kept only the vectors that the loop's closed run writes. Single-bench runs on one machine gave the same figures (or figures that moved in their last digits) in 58 to 87 % of the former CPU. The clean-clone CI run of commit 56bc1f2 was green and took 9.29 CPU-hours and 75 minutes, but on a machine that runs the same decks more slowly (the taps samples took 345 to 478 s against 272 to 364 s with the former solver in the run of commit f300cda). Scaled by the single-bench ratios, this is about 6.2 to 6.5 CPU-hours on the earlier machine, an estimate and not a run, so the target is not shown to be met (README, Time).

What is left is mostly in the line's structure. The taps samples (about 10400 s here) each load an extraction with a device for every finger, the loop bench takes past 30 CPU minutes at every corner, and the line bench spends about twice tt's CPU at ff. The line's second design (DC-coupled stages on a swing replica, with capacitive tap loads) is planned to bring CI to 3 CPU-hours. ci_time stays in signoff/pending with these figures.
