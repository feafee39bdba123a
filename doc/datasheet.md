# kaytap datasheet

kaytap is a multiphase delay-locked loop for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C) that clocks a four-way time-interleaved ADC whose sub-converters each sample at 622 MHz. A four-stage differential delay line is locked to half the reference period, which gives eight line phases 45 degrees apart, and four phase interpolators place the four sampling clocks at 0, 90, 180 and 270 degrees of the reference, each trimmable in 16 steps of a sixteenth of a tap spacing. A standby mode gates the line and holds the loop filter and every code, so the loop comes back to lock within a microsecond. Four bands of switched load cover a reference of 450 to 800 MHz over corners on the schematic.

The IP is two parts: the transistor macro `kaytap` (spice/kaytap.sp: bias core, reference buffer with clock stop, duty-cycle corrector, delay line, converters, PFD with arming, charge pump, loop filter, vctl monitor, lock sampler, divider, interpolators and output buffers) and the logic `kaytap_logic` (rtl/, SystemVerilog on sky130_fd_sc_hd), which runs on the reference divided by 8 and owns the start-up, the band search, lock detection, standby and the register port. The delay line is drawn (layout/delay_line.py); the rest is schematic.

Every figure below says where it comes from: the sampled loop model (model), transistor schematics with junction areas and estimated wire loads (schematic), or the capacitance extraction of the drawn line (extracted), and the run that made it. Random jitter is an estimate from device noise and slopes. Only SIGNOFF PASS of the `signoff` command is a sign-off; the IP is not signed off: the rows marked unmet below and the items of signoff/pending are open.

## Pins

The transistor macro:

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for every block |
| ref | input | CMOS | reference clock, 450 to 800 MHz, 48/52 to 52/48 duty (the dcc bench's range) |
| clk_sample0 to clk_sample3 | output | CMOS | sampling clocks at 0, 90, 180 and 270 degrees at code 8, each loaded by a sampling switch in the benches |
| clk_div | output | CMOS | reference divided by 8, the logic's clock |
| pi0_c3..pi0_c0 to pi3_c3..pi3_c0 | input | CMOS | interpolator codes, x = code/16 between two taps |
| band1 band0, pump1 pump0 | input | CMOS | band (0 fastest) and pump current code, from the logic |
| preset, hold, pfd_en, line_en, outside_clear, search | input | CMOS | loop control from the logic |
| standby, clock_stop | input | CMOS | the standby pin and the logic's clock stop; the divider's clock stops while both are high |
| vctl_high, vctl_low, early, outside, harmonic | output | CMOS | vctl monitor trips and lock sampler outputs, to the logic through two flops |

The logic's pins: clk_div, rst_n (asynchronous, active low), standby (the request pin, synchronised), the register port reg_addr[3:0], reg_wdata[7:0], reg_we and reg_rdata[7:0] (synchronous to clk_div, read one cycle after the address), the status pins locked and fail, and the control outputs that drive the macro's inputs above (Logic, Ports).

## Modes

| Mode | What happens |
|---|---|
| Reset and preset | The filter is preset to the fast end of the window, pfd_en is low, the band starts at 0. |
| Search | With pfd_en high the loop settles in the band under test; the vctl monitor's inner trips refuse a band whose lock point lies too near an end of its window, and the search steps to the next band. A search always ends, in track or in fail with a code (1 above range, 2 below, 3 no band). |
| Track | The loop holds lock; the lock sampler's window reads each clk_div cycle, and locked rises after 16 clean reads. A vctl trip, two outside reads in a row or one harmonic read start a new search in the current band. |
| Standby | From the pin or the control register: hold isolates vctl, then pfd_en and line_en fall; the line, converters, interpolators and buffers are off; every code and vctl are held. With the pin, the divider's clock stops as well. |
| Relock | line_en rises while hold still isolates vctl, the line and dcc settle for 8 clk_div cycles, pfd_en rises and hold falls one cycle later, in track; locked returns after 16 clean reads. |

## Registers

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 | rw | 0 | standby request |
| | | 1 | w | 0 | restart: writing 1 starts a new search |
| | | 2 | rw | 0 | manual: the search tries only the band register's band |
| 0x1 | band | 1:0 | rw | 0 | manual band |
| 0x2 | pump | 1:0 | rw | 1 | pump code (100, 150, 200, 250 uA at tt) |
| 0x3 to 0x6 | pi0 to pi3 | 3:0 | rw | 0 | interpolator codes |
| 0x7 | status | 2:0 | r | 0 | sequencer state |
| | | 3, 4 | r | 0 | locked, search_fail |
| | | 6:5 | r | 0 | band in use |
| | | 7 | r | 0 | fallback: band taken on the outer trips |
| 0x8 | detail | 1:0 | r | 0 | fail code |
| | | 2 to 6 | r | 0 | vctl_high, vctl_low, early, outside, harmonic after their synchronisers |

Unmapped addresses read 0. The full map and the sequencer's states are in Logic, Registers.

## Figures

Unless a row names another run, the figures are from the clean-clone CI run of commit 1d58723 (`signoff run` of signoff/kaytap.toml and signoff/line.toml), whose rows read as in the runs of commits feb568a and 56bc1f2; the corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Row | tt | ss | ff | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Lowest reference (MHz) | 228.7 | 196.1 | 273.5 | 450 or less | schematic | line bench |
| Highest reference (MHz) | 1103.4 | 884.6 | 1307.3 | 800 or more | schematic | line bench |
| Least band overlap (%) | 29.5 | 20.0 | 41.1 | 10 or more | schematic | line bench |
| Tap swing spread at 622 MHz (%) | 1.94 | 3.34 | 1.72 | 5 | schematic | line bench |
| Stage delay spread at 622 MHz (ps) | 0.78 | 1.39 | 1.90 | 3 | schematic | line bench |
| PFD reset pulse (ps) | 119.6 | 145.3 | 95.6 | 250 | schematic | pump bench |
| Pump up/down mismatch (%) | 0.232 | 0.676 | 0.036 | 2 | schematic | pump bench |
| PFD and pump null skew (ps) | 1.38 | 0.16 | 1.89 | 3 | schematic | pump bench |
| Held filter droop over 1 ms at 105 C (mV) | 3.25 | 2.95 | 3.59 | 125 | schematic | hold bench |
| Lock window half-width (ps) | 84 | 112 | 65.6 | 25 or more | schematic | sampler bench |
| Tap 0 duty error, 48/52 to 52/48 reference (ps) | 0.60 | 0.74 | 1.93 | 3 | schematic | dcc bench |
| Loop bandwidth at 622 MHz (MHz) | 5.15 | 3.93 | 6.46 | 2 to 15 | model | model bench |
| Relock after 1 ms of standby at 105 C (ns) | 152.7 | 152.7 | 152.7 | 1000 | model | model bench |
| Relock on transistors at 105 C, worst of three release phases (ns) | 172.6 | 180.8 | 172.6 | 1000 | schematic | runs relock-C-P, outside CI (Closed loop, Standby exit) |
| Closed loop locked | 1 | 1 | 1 | 1 | schematic | loop bench |
| Static phase error (ps) | 1.11 | 9.92 | 0.05 | 25 | schematic | loop bench |
| Model against transistor loop (%) | 4.14 | 7.14 | 6.37 | 20 | model and schematic | loop bench |
| Sampling clock spacing off T/4 at code 8 (ps) | 0.83 | 5.46 | 1.23 | 12.6 | schematic | loop bench |
| Interpolator DNL (LSB) | 0.12 | 0.21 | 0.11 | 0.5 | schematic | pi bench |
| Added random jitter at a sampling output (ps rms, estimate) | 2.25 | 2.58, and 4.19 from charge kicks | 2.57 | 2 | schematic, estimate | noise bench (the same figures in runs noise4-tt, noise4-ss, noise5-ff); at ss runs kicks3-ss and kicks3-ss-fill outside CI, which count the line's ring; unmet |
| Supply ripple, 20 mV at 10 MHz, 180-degree output (ps pp) | 21.60 | 30.77 | 14.75 | 5, stretch | schematic | ripple bench, clean-clone CI run of commit 0be944a; unmet |
| Active power, four outputs loaded (mW) | 12.02 | | | 14 at tt | schematic | loop bench |
| Standby power, reference running (uW) | 68.32 | | | 150 at tt | schematic, logic's 0.0022 uW from the flow's power report | standby bench, run flow-make2 |
| Logic bench: cases, failures | 24, 0 on each parameter set | | | 6 or more, 0 | RTL | logic bench |
| Unknown output bits after reset | 0 | | | 0 | RTL | reset bench |
| Logic flow: violations, setup and hold slack over slow and fast (ns) | 0, 1.376, 0.184 | | | 0, 0 or more, 0 or more | routed netlist of the stock flow at 8 ns | flow bench |
| Tap spacing under mismatch, 30 samples (ps) | 7.1 to 59.1, 27 outside | | | 10 | extracted | taps bench, signoff/line.toml; unmet |
| Drawn line: DRC errors (Magic, KLayout), LVS | 0, 0, match | | | 0, match | layout | signoff/line.toml |
| Drawn line: area (um2) | 27477 (255.1 x 107.7 um) | | | | layout | signoff/line.toml |
| Extracted line: highest reference (MHz) | 816.2 | 660.7 | 949.6 | 800 or more | extracted | runs x0-line-tt, -ss, -ff, outside CI; unmet at ss |

The loop rows, the interpolator, the dcc and the tap rows of signoff/kaytap.toml run the line's schematic, because the drawn line misses the highest reference at ss on its extraction (signoff/pending, layout_delay_line); the loop was run on the extracted line outside CI (runs xloop-tt, -ss, -ff: locked at tt and ff, not at ss).

## Plots

Tuning curves of the line, band by band, at tt (schematic, run tt-line-plot):

![Delay line tuning](plots/line_tuning.png)

A lock transient of the closed loop at tt (schematic, run tt-loop-fix):

![Lock transient](plots/lock_transient.png)

Phase noise by source at the worst corner, ss, at clk_sample1, an estimate from each node's own noise over its slope (schematic, run noise4-ss; Noise budget):

![Phase noise by source](plots/phase_noise.png)

The drawn delay line (layout/plot.py from the GDS of layout/delay_line.py):

![Delay line layout](plots/line_layout.png)

## Open

What the IP does not yet meet or has not yet built stands in signoff/pending, which CI prints: tap spacing under mismatch, the drawn line's top band at ss, random jitter, the supply ripple's stretch row, and the project's own items there.
