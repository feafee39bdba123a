# Plots

Every file here is generated. `make plots CYCLES=... TUNING=...` (that is, `python3 -m kaytap.plots`) copies the two data files in from a bench run and redraws the PNGs from them.

| File | Made from | Run |
|---|---|---|
| lock_transient.png, loop_cycles.csv | loop_cycles.csv written by the loop bench (`python3 -m kaytap.loopbench`) | `signoff sim signoff/kaytap.toml loop --corner tt`, schematic |
| line_tuning.png, line_tuning.csv | line_curves.txt written by the line bench | `signoff sim signoff/kaytap.toml line --corner tt`, schematic |
