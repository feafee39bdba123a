# Plots

Every file here is generated. `make plots CYCLES=... TUNING=... NOISE=...` (that is, `python3 -m kaytap.plots`) copies the three data files in from a bench run and redraws the PNGs from them.

| File | Made from | Run |
|---|---|---|
| lock_transient.png, loop_cycles.csv | loop_cycles.csv written by the loop bench (`python3 -m kaytap.loopbench`) | run tt-loop-fix, `signoff sim signoff/kaytap.toml loop --corner tt -j 1` with the closed run of commit 9604bdd (unchanged since), schematic. pfd_en rises at cycle 43; the rising-edge error before it shows the line's duty ring and the unarmed PFD's pairing, and the mean delay is read from cycle 19 |
| line_tuning.png, line_tuning.csv | line_curves.txt written by the line bench | run tt-line-plot, `signoff sim signoff/kaytap.toml line --corner tt -j 1` on commit 944ab35, schematic. The bench gives each band's delay at the ends of the vctl window, so each curve is a straight line between them |
| phase_noise.png, noise_phase.csv | noise_phase.csv written by the noise bench (`python3 -m kaytap.noisebench`) | run noise4-ss, `signoff sim signoff/kaytap.toml noise --corner ss -j 1`, schematic: the worst corner's phase noise by source group at clk_sample1, an estimate from each node's thermal and flicker noise over its slope |
