# kaytap

kaytap is a multiphase delay-locked loop for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It clocks a four-way time-interleaved ADC whose sub-converters each sample at 622 MHz. A four-stage differential line is locked to half the reference period, which gives eight phases 45 degrees apart, and four phase interpolators place the sampling clocks at 0, 90, 180 and 270 degrees. Standby gates the line and holds the filter voltage and every code for a fast relock.

The line stage is the swing-limited cell with diode-connected PMOS loads of the interpolating ring described in "Low Phase Noise Voltage-Controlled Oscillator" (Dai, 1997), sections 4 to 6. Every tail current in the line is a vctl-set share of one beta-multiplier current in which I times mu_p is constant (that report's equations 12 to 14), so a stage's delay follows R times C rather than MOS mobility, and the line holds its delay over temperature at a fixed vctl.

```
ref -> ref_buffer ---------------> 3 dummy stages -tap0-> stage1 -tap1-> stage2 -tap2-> stage3 -tap3-> stage4 -tap4-> end load
                                         |                                       |                              |
                                     converter                               converter                      converter
                                         |                                       |                              |
                          ref_c (tap 0) -+--> pfd <---------------------------------------------- fb_c (tap 4 inverted)
                                         |     |                                 |
                                         |  charge_pump -> vctl (loop_filter) -> replica_bias -> vbn (every line tail)
                                         |                  |                    |
                                         |             vctl_monitor         lock_sampler
bias_core -> pb for every block
taps 0..3 and complements -> 4 x interpolator -> 4 x output_buffer -> clk_sample[3:0]
ref_buffer -> divider (/8) -> clk_div
tap 0 -> dcc -> gate bias of the last dummy stage (trimp, trimn)
```

The PFD compares tap 0 with the inverted tap 4 through identical converters, so at lock the inverted tap 4 rises with the next reference edge and the line delay D is half a period (804 ps at 622 MHz). An arming flop on the falling edge of ref_c makes sure that the first edges the PFD sees after pfd_en are a true pair. The pump steers its currents between vctl and a dummy node held at vctl, and an amplifier matches the down current to the up current at the actual vctl. Four bands of switched MIM load (band 0 fastest) cover 450 to 800 MHz over corners.

## Results

Every figure comes from the schematic: transistors with junction areas and estimated wire loads. Nothing is extracted yet. Every figure in the table comes from the CI runs of `.ci/run` on clean clones of commits cea94ea and ab4b79b, which gave the same figures (`signoff run signoff/kaytap.toml`, every bench at tt, ss and ff), and the model's figures from the sampled model fitted to the blocks at the corner by bench `model` in that run. The block notes in `doc/` name the single-bench runs behind each design step.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest reference (MHz) | 222.9 | 192.4 | 268.1 | 450 or less | line bench |
| Highest reference (MHz) | 1031.1 | 822.0 | 1228.8 | 800 or more | line bench |
| Least band overlap (%) | 22.1 | 12.2 | 32.6 | 10 or more | line bench |
| Tap swing spread at 622 MHz (%) | 1.98 | 3.33 | 1.79 | 5 (own row) | line bench |
| Stage delay spread at 622 MHz (ps) | 0.99 | 1.57 | 2.31 | 3 (own row) | line bench |
| PFD reset pulse (ps) | 119.6 | 145.3 | 95.6 | 250 (own row) | pump bench |
| Pump up/down mismatch (%) | 0.247 | 0.658 | 0.067 | 2 (own row) | pump bench |
| PFD and pump null skew (ps) | 1.50 | 0.53 | 1.77 | 3 (own row) | pump bench |
| Held filter droop over 1 ms at 105 C (mV) | 3.27 | 2.96 | 3.63 | 125 (own row) | hold bench |
| Lock window half-width t_w (ps) | 84 | 112 | 65.6 | 25 or more (own row) | sampler bench |
| Tap 0 duty error, worst of 48/52, 50/50, 52/48 (ps) | 0.41 | 1.02 | 1.29 | 3 (own row) | dcc bench |
| Loop bandwidth at 622 MHz (MHz) | 4.68 | 3.68 | 5.95 | 2 to 15 | model bench |
| Relock after 1 ms of standby at 105 C (ns) | 117.4 | 117.4 | 117.4 | 1000 | model bench |
| Closed loop locked | 1 | 1 | 1 | 1 | loop bench |
| Static phase error (ps) | 1.82 | 11.47 | 4.14 | 25 | loop bench |
| Sampling clock spacing off T/4 at code 8 (ps) | 1.64 | 6.22 | 1.50 | 12.6 (own row) | loop bench |
| Active power, four outputs loaded (mW) | 12.05 | 10.65 | 13.16 | 14 at tt | loop bench |
| Model against transistors (%) | 13.5 | 6.1 | 11.8 | 20 | loop bench |
| Interpolator DNL (LSB) | 0.19 | 0.43 | 0.39 | 0.5 | pi bench |
| Logic cases, failures | 28, 0 | | | 6 or more, 0 | logic bench (no corner) |
| Unknown output bits after reset | 0 | | | 0 | reset bench (no corner) |

The loop bandwidth at 105 C reads 4.36 MHz at tt and 6.80 MHz at ff. The model now charges the filter at the pump's measured gain, about 1.4 times its DC current, so the bandwidth reads about 1.4 times the previous figures. The closed loop locks at every corner with hold low, and the model's decay of the start error agrees with the transistors' within 14% at every corner (doc/model.md, What the difference was made of). Where a figure is not met, `signoff/pending` says why.

## Time

| Item | Figure |
|---|---|
| CI wall time on 8 cores (.ci/run on a clean clone with an empty HOME, every bench, the model and the faults) | 2218 s (37 minutes) for commit ab4b79b, ending SIGNOFF OPEN with exit 0 (spec 1767 s, faults 2 of 2 in 437 s); the run of commit cea94ea took 1959 s, and its faults check failed only because the pump fault's patch no longer applied to the new pump |
| Longest bench: the loop at ff (model fit and 168-cycle closed run) | 1762 s of CPU in the run of ab4b79b (417 in the model's fit, 1345 in the closed run), 1797 s in that of cea94ea (470 and 1326) |
| Loop at tt and ss | 939 and 908 s of CPU in the run of ab4b79b, of which the model fit takes 243 and 242 |
| Model bench, one corner | 236 (tt at 105 C) to 425 (ff) s of CPU |
| Line bench, one corner | 9 (ss) to 17 (ff) minutes of CPU |

Every ngspice run stays within 30 CPU minutes a corner, so the loop needs no two-run form, but the margin at ff is thin. The closed run there takes 1326 to 1345 s in CI, and the loop bench, which makes the model's block runs first, 1762 to 1797 s in all, 3 to 38 s inside the limit on the CI machine. The same bench run beside other runs on this machine took 2001 and 2071 s in all (runs me-looplag-ff, me-loopfin-ff), past 30 minutes, of which the closed run took 1505 and 1583 s. CI must finish within 60 minutes on 8 cores.

## Running

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages and runs `signoff run signoff/kaytap.toml`: every transistor bench at tt, ss and ff, the model, the logic and reset benches and the planted faults |
| `make test` | installs the Python packages and runs the tests of the measurement code, the model and the logic (pytest, with cocotb and Icarus) |

`.ci/run` installs the Debian packages that it finds missing (ngspice, Icarus Verilog, yosys), runs `make test`, prints `signoff/pending` and signs off every configuration. Other targets:

| Command | What it does |
|---|---|
| `make model` | the model bench at tt, ss and ff (rows loop_bandwidth and relock) |
| `make rtl` | synthesis of the logic with yosys and read_slang, stopped by a failed check or a latch |
| `make plots` | redraws the PNGs in `doc/plots/` from bench data |
| `signoff sim signoff/kaytap.toml BENCH --corner C` | one bench at one corner, while designing |
| `signoff sim benches/crossings/crossings.toml BENCH --corner C` | one bench at a crossing outside the three corners (doc/crossings.md) |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Icarus Verilog, yosys and the SKY130 PDK under `$PDK_ROOT`. signoff judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something outside it failed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `kaytap` |
| `rtl/` | the logic in SystemVerilog: sequencer, band search, lock detection, standby and registers |
| `benches/` | ngspice testbenches; `benches/behavioural/` holds the behavioural loop, which no product file includes |
| `kaytap/` | the sampled loop model, the measurement code of the loop, model and logic benches, and the plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, failure notes and plots |
