# CI: total CPU above the 6.0 CPU-hours of commit ce2ef31

The flow and standby benches came in with commit f300cda, whose clean-clone CI run took 8.02 CPU-hours against 6.0 for commit ce2ef31. The first cut, fewer line cycles in the model bench, was more than taken back by the heavier load of that run.

The second cut moved the line, taps, loop, model, pi, dcc and pump decks to KLU, set the line, pi, dcc and pump testbenches by alter in place of alterparam and a reset before each run, and kept only the vectors that the loop's closed run writes. Single-bench runs on one machine gave the same figures (or figures that moved in their last digits) in 58 to 87 % of the former CPU. The clean-clone CI run of commit 56bc1f2 was green and took 9.29 CPU-hours and 75 minutes, but on a machine that runs the same decks more slowly (the taps samples took 345 to 478 s against 272 to 364 s with the former solver in the run of commit f300cda). Scaled by the single-bench ratios, this is about 6.2 to 6.5 CPU-hours on the earlier machine, an estimate and not a run, so the target is not shown to be met (README, Time).

The third attempt was shorter taps samples, the largest part of CI's CPU. Eight samples of the extracted line at tt (run taps64-tt, `signoff sim signoff/line.toml taps --samples 8`, 64 periods, eight side by side and nothing else running: 1580 s of CPU, about 198 s a sample) were read again as if each run had stopped after 32, 40, 48 and 56 periods, on the first part of the same waveforms. The line has not settled by 48 periods: between 48 and 64 periods the spacing error moved by up to 8.8 ps (sample 7, 52.66 against 43.87 ps; sample 4, 45.19 against 51.60 ps; sample 6, 49.85 against 45.14 ps), the line's falling delay by up to 16.2 ps (sample 6) and tap 0's duty by up to 7.4 ps (sample 7), and even between 56 and 64 periods the spacing error moved by up to 4.6 ps (sample 6). The ring of the stages' input coupling (a ring period of about 30 cycles, signoff/pending line_coupling) sets the sample's length, so the samples keep 64 periods and the cut was not made.

What is left is mostly in the line's structure. The taps samples (about 10400 s here) each load an extraction with a device for every finger, the loop bench takes past 30 CPU minutes at every corner, and the line bench spends about twice tt's CPU at ff. The line's second design (DC-coupled stages on a swing replica, with capacitive tap loads) is planned to bring CI to 3 CPU-hours. ci_time stays in signoff/pending with these figures.

Then the clean-clone runs of commits feb568a (the second cut's design with a mended dcc testbench) and ce2ef31 ran one after the other on one machine: 15969 s against 23777 s of CPU, 67 %, and 37 min 54 s against 56 min 37 s of wall time, with every row of commit feb568a as before. On that machine the design with the flow and standby benches in is below the CPU of commit ce2ef31, so that target is met; the same design had taken 33453 s on the machine of commit 56bc1f2's run. The 3 CPU-hours that 2 cores need are not met, so ci_time stays.

