# CI: taps samples stopped by their time-out beside the loop

In the first clean-clone CI run with the two configurations side by side (commit acd3d02), signoff/line.toml ran at nice 10 beside signoff/kaytap.toml. For its first 20 minutes the kaytap benches held all eight cores, and the first eight taps samples, which had started at once, got about a tenth of a core each. At the bench's wall-clock guard of 20 minutes they had not finished, signoff stopped them, and tap_spacing/schematic read 22 of 30 samples and stood as an error on the pending row. The other 22 samples ran once the loop's closed runs ended, and CI took 42 min 9 s.

Fix: the taps bench's guard is 60 minutes (signoff/line.toml). A sample still takes about 2.5 to 5.5 minutes on one core (154 to 317 s in the CI runs of commits aeec0fc and 71ba19d); only its wait for cores is longer.
