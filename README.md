# kaytap

kaytap is a multiphase delay-locked loop for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It clocks a four-way time-interleaved ADC whose sub-converters each sample at 622 MHz. A four-stage differential line is locked to half the reference period, which gives eight phases 45 degrees apart, and four phase interpolators place the sampling clocks at 0, 90, 180 and 270 degrees. Standby gates the line and holds the filter voltage and every code for a fast relock.

The line stage is the swing-limited cell with diode-connected PMOS loads of the interpolating ring described in "Low Phase Noise Voltage-Controlled Oscillator" (Dai, 1997), sections 4 to 6. Every tail current in the line is a vctl-set share of one beta-multiplier current in which I times mu_p is constant (that report's equations 12 to 14), so a stage's delay follows R times C rather than MOS mobility, and the line holds its delay over temperature at a fixed vctl.

```
ref -> ref_buffer (trim from dcc) -> dummy stage -tap0-> stage1 -tap1-> stage2 -tap2-> stage3 -tap3-> stage4 -tap4-> end load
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
```

The PFD compares tap 0 with the inverted tap 4 through identical converters, so at lock the inverted tap 4 rises with the next reference edge and the line delay D is half a period (804 ps at 622 MHz). An arming flop on the falling edge of ref_c makes sure that the first edges the PFD sees after pfd_en are a true pair. The pump steers its currents between vctl and a dummy node held at vctl, and an amplifier matches the down current to the up current at the actual vctl. Four bands of switched MIM load (band 0 fastest) cover 450 to 800 MHz over corners.

## Results

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Closed loop locked at 622 MHz | 1 | 1 | 1 | 1 | loop bench |
| Static phase error (ps) | 20.5 | 49.6 (missed) | 35.6 (missed) | 25 | loop bench |
| Active power, four outputs loaded (mW) | 8.94 | 8.01 | 10.9 | 14 at tt | loop bench |
| CPU time of the closed run and the start search (s) | 827 + 408 | 746 + 338 | 2050 + 897 | 1800 a corner | loop bench |
| Lowest reference (MHz) | 267 | 205 | 351 | 450 | line bench |
| Highest reference (MHz) | 1199 | 965 | 1471 | 800 | line bench |
| Least band overlap (%) | 33.1 | 32.0 | 30.4 | 10 | line bench |
| Interpolator DNL (LSB) | 0.497 | 0.424 | 0.375 | 0.5 | pi bench |
| PFD reset pulse (ps) | 112 | 138 | 91 | 250 | pump bench |
| Pump up/down mismatch (%) | 0.21 | 0.20 | 0.32 | 2 | pump bench |
| Lock window half-width t_w (ps) | 84 | 112 | 66 | 25 or more | sampler bench |

Every figure comes from the schematic (transistors with junction areas and estimated wire loads), from `signoff run signoff/kaytap.toml` in CI on the committed design. Nothing is extracted yet, and the sampled model is not built yet, so no figure comes from either. At ff the loop's operating point converges only through ngspice's transient fallback, which drops the start value of vctl, so that run starts from vctl = 0 rather than 50 ps from lock and locks after about 170 cycles (doc/loop.md). The ff corner also takes about 50 minutes of CPU, past the 30 minutes a corner that a single transistor run may take. The interpolator meets its DNL row at tt with only 0.003 LSB to spare. At a fixed vctl the line moves from 826 ps at -40 C to 804 ps at 27 C and 813 ps at 105 C (line_temp bench at tt, run with signoff sim before tap 0 moved behind a second dummy stage, doc/line.md), which is the beta-multiplier bias at work.

See `doc/` for the block notes and their runs, and `signoff/pending` for every row and part that is not met or not built yet.

## Running

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages and runs `signoff run signoff/kaytap.toml`, every transistor bench at the tt, ss and ff corners |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest) |

`make model` stands for the sampled loop model, which is not built yet, and exits with an error. `make plots` redraws the PNGs in `doc/plots/` from bench data.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. signoff judges every row of the specification. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `kaytap` |
| `benches/` | ngspice testbenches; `benches/behavioural/` holds the behavioural loop, which no product file includes |
| `kaytap/` | measurement code of the loop bench and the plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, failure notes and plots |
