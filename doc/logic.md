# Logic

The logic runs on clk_div, the reference divided by 8 (56 to 100 MHz), and owns every slow decision of the loop: the start-up preset, the band search, lock detection, standby and the register port. Everything at reference rate (the PFD and its arming flop, the lock sampler, the vctl monitor) is transistors, and each of their outputs reaches the logic through two flops. It is SystemVerilog under `rtl/`, one module a file, with `kaytap_logic` at the top.

| Module | Contents |
|---|---|
| kaytap_pkg | timing constants, state and fail codes |
| reset_sync | rst_n asserts at once and is released on clk_div through two flops |
| sync2 | two-flop synchroniser, one for each of standby, vctl_high, vctl_low, early, outside and harmonic |
| sequencer | reset, preset, search, track, locked, standby and fail |
| lock_detect | read schedule of the sticky outside flag, lock and loss counts |
| registers | register port, codes and status |
| kaytap_logic | the top, wiring the above |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_div | input | clock, reference divided by 8 |
| rst_n | input | asynchronous reset, active low |
| standby | input | standby request pin, synchronised; ORed with the control register's standby bit |
| vctl_high, vctl_low | input | monitor trips, synchronised |
| early, outside, harmonic | input | lock sampler, synchronised |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | register port, synchronous to clk_div |
| reg_rdata[7:0] | output | register read, one cycle after reg_addr |
| band[1:0], pump_code[1:0] | output | to load_bank and charge_pump (band1 band0, pump1 pump0) |
| preset, hold, pfd_en, line_en, outside_clear, search | output | to loop_filter, charge_pump, pfd, line, lock_sampler and vctl_monitor |
| pi_code0..3[3:0] | output | interpolator codes (pi0_c3..pi0_c0 and so on) |
| locked, fail | output | status pins |
| clock_stop | output | stops clk_div through the transistors; high from the cycle after the sequencer parks on a standby of the pin until the pin's release reaches the sequencer |

Every output to the transistors comes straight from a flop, so none of them glitches. The status pins locked and fail are decoded from the sequencer's state register.

## Sequencer

| Code | State | preset | hold | pfd_en | line_en | search | Leaves for |
|---|---|---|---|---|---|---|---|
| 0 | reset | 1 | 1 | 0 | 1 | 0 | preset in band 0 (or the manual band), one cycle after the release |
| 1 | preset | 1 | 1 | 0 | 1 | 1 | search after PRESET_CYCLES |
| 2 | search | 0 | 0 | 1 | 1 | 1 | after SETTLE_CYCLES: track, preset in another band, or fail |
| 3 | track | 0 | 0 | 1 | 1 | 0 | locked; preset in the same band on loss or a trip; standby |
| 4 | locked | 0 | 0 | 1 | 1 | 0 | as track |
| 5 | standby | 0 | 1 | 0 | 0 | 0 | track after the exit sequence (fail if it came from fail) |
| 6 | fail | 0 | 1 | 0 | 1 | 0 | reset on a restart; standby |

The levels in the standby row are those while parked; entry and exit step through them as described below. In reset the outputs take the levels of the reset row as soon as rst_n falls, without a clock.

### Band search

A search starts in band 0 (the fastest) with vctl preset to the minimum-delay end. After PRESET_CYCLES the preset is released and pfd_en raised together; the PFD arms on the next falling edge of ref_c, so the first edge pair it sees is the right one. The loop then has SETTLE_CYCLES (400 reference cycles) to slew across the band, which is enough for the slowest loop (a = 0.02). Throughout the search `search` is high, so the monitor uses its inner trips, which sit about 35 mV inside the outer ones at the top and about 90 mV at the bottom. That reserve is meant to hold the line's temperature and supply drift (about 13 ps over -40 to 105 C at tt, about 14 mV at the typical gain), so that a band accepted hot still holds the lock cold. The low side needs more, because every band loses most of its gain near the low trip (0.1 to 0.3 ns/V on band 1), where the replica's steering pair has nearly stopped steering (see the logic bench below).

At the end of the wait the synchronised trips decide:

| vctl_high | vctl_low | Band | Next |
|---|---|---|---|
| 0 | 0 | any | track in this band |
| 0 | 1 | 0 to 2 | the next slower band, preset again |
| 0 | 1 | 3 | fail, reference below range (fail code 2) |
| 1 | 0 | 0 | fail, reference above range (fail code 1) |
| 1 | 0 | 1 to 3 | the next faster band, preset again (see below) |

When vctl_high is set in a band above 0, half a period is shorter than this band reaches with the reserve kept. If the band below was refused earlier in this search by its inner low trip, half a period lies between the two bands' inner trips, and neither band can keep the full reserve. We then try the faster band once more, on the outer trips (`search` low during that try), and take it if it settles between them. The status register's fallback bit records that the band runs without the reserve. If that try fails too, the search ends with fail code 3 (no band). With bands that overlap by 28% or more (Line delay, Results) this can only happen when the reference or the temperature moves during the search, so we prefer a lock with less reserve over a fail on a die that can lock; a later loss of lock simply starts a new search. If the band below was not refused in this search (the search started in this band after a loss of lock), the faster band is tried normally on the inner trips, and the search carries on from there. Each band is entered at most twice, so a search always ends.

With the manual bit of the control register set, a search tries only the band of the band register, and any trip after the wait ends in fail with code 1 or 2.

### Track and loss of lock

In track `search` is low, so the monitor uses its outer trips. A vctl trip at a read (see below), LOSS_READS outside reads in a row or one harmonic read send the sequencer back to preset in the current band, which starts a new search there. A restart (control register) starts a new search from band 0.

### Fail

A failed search raises `fail` and search_fail in the status register, holds the pump with pfd_en low and keeps the line running. It stays there until a restart or a reset.

## Lock detection

The lock sampler's outside flag is sticky and is cleared synchronously by outside_clear at the next falling edge of ref_c. The logic reads it once every READ_CYCLES (4) cycles: the first synchroniser flop captures the flag at a clk_div edge, outside_clear goes high for the next cycle, and the captured value is read two cycles later, out of the second flop. Each read therefore covers three of every four clk_div cycles (24 reference cycles). Harmonic and the vctl trips are read at the same points. While the sequencer is not in track or locked, outside_clear is held high.

| Reads | Result |
|---|---|
| LOCK_CYCLES (16) clean reads in a row | locked (64 clk_div cycles, 512 reference cycles) |
| LOSS_READS (2) outside reads in a row | loss, locked drops, search from the current band |
| one harmonic read | loss at once |

The early bit is synchronised and readable in the detail register, but lock does not use it. A noiseless first-order loop toggles early for ever at lock, and a loop with a static offset inside the window holds it steady at either level (R3 of the design review), so only the window says whether the loop is locked.

## Standby

Standby is taken from track, locked or fail. A request during a search waits for the search to end, because no band is chosen yet. Entry raises hold (pump sources off, vctl held), lowers pfd_en one cycle later and line_en one cycle after that. Exit raises line_en while hold still isolates vctl, waits EXIT_CYCLES for the line, the replica and the dcc, raises pfd_en (the PFD arms on the next falling edge of ref_c), and releases hold HOLD_RELEASE_CYCLES later, in track. Locked is earned again with LOCK_CYCLES clean reads. Every code (band, pump code, interpolator codes) is kept, and the register port works in standby. A restart is ignored during entry, standby and exit.

| Step | Cycle |
|---|---|
| hold high | request seen (two flops after the pin, one cycle after a register write) |
| pfd_en low | + 1 |
| line_en low | + 2 |
| line_en high | request gone |
| pfd_en high | + EXIT_CYCLES (8) |
| hold low, track | + EXIT_CYCLES + HOLD_RELEASE_CYCLES (9) |

## Timing

All counts are clk_div cycles (8 reference cycles each), in `rtl/kaytap_pkg.sv`. The sampled model uses the same numbers, and `tests/test_rtl_timing.py` compares them.

| Name | Value |
|---|---|
| PRESET_CYCLES | 4 |
| SETTLE_CYCLES | 50 |
| LOCK_CYCLES | 16 (reads) |
| LOSS_READS | 2 |
| EXIT_CYCLES | 8 |
| HOLD_RELEASE_CYCLES | 1 |
| READ_CYCLES | 4 |

A search of one band takes 54 cycles, so the longest successful search (band 3) takes 216 cycles and lock 64 more, 5.0 us at 450 MHz.

## Registers

Writes take effect at the clk_div edge where reg_we is high. reg_rdata shows the register addressed one cycle earlier. Unmapped addresses read 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 | rw | 0 | standby request |
| | | 1 | w | 0 | restart: writing 1 starts a new search (reads 0) |
| | | 2 | rw | 0 | manual: the search tries only the band register's band |
| 0x1 | band | 1:0 | rw | 0 | manual band |
| 0x2 | pump | 1:0 | rw | 1 | pump code (00 100 uA, 01 150 uA, 10 200 uA, 11 250 uA at tt) |
| 0x3 to 0x6 | pi0 to pi3 | 3:0 | rw | 0 | interpolator codes, x = code/16 |
| 0x7 | status | 2:0 | r | 0 | sequencer state, as the table above |
| | | 3 | r | 0 | locked |
| | | 4 | r | 0 | search_fail |
| | | 6:5 | r | 0 | band in use (the band found, once in track) |
| | | 7 | r | 0 | fallback: band taken on the outer trips |
| 0x8 | detail | 1:0 | r | 0 | fail code: 1 above range, 2 below range, 3 no band |
| | | 2 to 6 | r | 0 | vctl_high, vctl_low, early, outside, harmonic after their synchronisers |

For example, to park the IP and bring it back one writes 0x01 to address 0x0, waits until the status reads state 5, and later writes 0x00; locked then returns within about 75 cycles.

## Verification

### Synthesis

`make rtl` runs yosys with read_slang, `synth -top kaytap_logic` and `check -assert`, and stops on any latch cell. `tests/test_rtl.py` does the same through `kaytap/rtl.py`, checks the top's ports against the analog names, and checks that the latch test fires on a module with a latch and that a yosys error or a missing yosys fails. The design maps to 79 flops and about 330 gates in yosys's generic cells.

### Reset test

Bench `reset` (`python3 -m kaytap.resetbench`, Icarus Verilog 13) drives every input to a fixed level, asserts rst_n between clock edges, samples every output bit at once, during four clk_div cycles of reset, over eight cycles after a release off the clock edge and during a register read, and prints unknown_bits, the number of output bits that were X or Z at any sample. `tests/test_resetbench.py` checks the parser on truncated and inconsistent logs and shows that a register without its reset value is counted.

| Figure | Value | Run |
|---|---|---|
| unknown_bits | 0 (15 samples) | `signoff sim signoff/kaytap.toml reset --corner tt` |

### Logic bench

Bench `logic` (`python3 -m kaytap.logicbench`) runs the cases of `tests/logic/logic_cases.py` under cocotb and Icarus. `tests/logic/harness.py` closes the RTL around the sampled loop model (`kaytap/model.py`): on every falling edge of clk_div it reads the logic's outputs, advances the model by eight reference cycles with them, and drives the model's vctl_high, vctl_low, early, outside and harmonic back into the logic for the next rising edge. Every case starts from reset. The bench runs the whole list of cases once on each corner's parameter set (the environment variable KAYTAP_LOGIC_CORNER tells the cases which) and prints each case with its corner and result, then failures, misses and cases over all three sets and its CPU time (cpu_s).

A case that fails and is not mended yet is kept in `tests/logic/known_misses.toml` with its corner and reason. The bench prints it as a miss together with the reason and leaves it out of failures. Any other failure counts, and so does a listed case that passes or does not run, so the list cannot go stale.

#### Parameter sets

The sets are in `tests/cases/logic_parameters.toml`. `python3 -m kaytap.logicsets` writes them from the recorded figures in `tests/cases/logic_runs.toml`, and `--check` tells whether the committed file still agrees with them. Each figure there names its run (all on the schematic):

| Figure | tt | ss | ff | From |
|---|---|---|---|---|
| trips, pump currents and gain, reset time, filter, bias lag, held droop, band readings | model-rec5-tt, 27 C | model-rec5-ss, 105 C | model-rec5-ff, -40 C | record run of bench model on the present line, every band read at 0.60, 0.475, 0.41, 0.385 and 0.36 vdd (Sampled loop model, Record runs) |
| band window ends, 622 MHz point | rs1-line-tt | rs1-line-ss | rs1-line-ff | bench line (Delay line, Results) |
| window t_w | model-sampler-tt, 84.0 ps | model-sampler-ss, 112.0 ps | model-sampler-ff, 65.5 ps | bench sampler |
| drift at a fixed vctl | 806.4, 804.6 and 817.8 ps at -40, 27 and 105 C | same | same | bench line_temp at tt (Delay line, Temperature) |

The model runs read bands 0 and 1 at 622 MHz and bands 2 and 3 at 320 and 240 MHz. The line's delay follows the reference period through its stages' input coupling, so a curve read at one period is wrong at the others, and the first sets made from earlier runs failed 15 of 66 cases that way. The model's bands therefore carry their read period and a period slope s, and a band gives a D(v) + s (T - T_read) at a period T. For each band the generator solves a and s so that the band meets the line bench's two window ends (the trips plus and minus 20 mV), each of which the line bench reads at a period of twice its delay. The slope comes out at 0.08 to 0.12 ps per ps in bands 0, 2 and 3 and 0.18 to 0.20 in band 1, and the scale at 0.95 to 1.07. The dcc's step and time constant stay at the model's typical figures, as the corner fit is not in the model bench.

The generator writes its checks into each set:

| Check | tt | ss | ff |
|---|---|---|---|
| lock band at the line bench's 622 MHz point (803.9 ps) | band 1, 847.5 ps | band 0, 817.7 ps | band 1, 809.3 ps |
| K_DL there, against the line bench (ns/V) | -0.92, -1.03 | -0.93, -0.93 | -1.04, -1.20 |
| bandwidth at 622 MHz, against the model run (MHz) | 4.98, 5.08 | 4.26, 3.92 | 5.96, 6.10 |

The runs' own readings at 622 MHz lie 8 to 20 ps below the line bench's point at its vctl, so most of the 43.6 ps at tt comes from the single slope. Band 1's delay follows the period by 0.26 to 0.30 ps per ps at its slow end and by 0.07 to 0.10 at its fast end (its readings at 622 and 450 MHz, Sampled loop model, Record runs), so one slope through both window ends has to scale the whole band, by 1.069 at tt. A slope for each level from the two readings, with one fitted shift, met the 622 MHz point within 4.1 ps at tt, but at ff it had to reach the fast end at 1 GHz, put band 1's middle 90 ps fast and failed two cases (every_band for band 1 and step_within_band), so the sets keep one slope a band.

#### Cases

| Case | Checks |
|---|---|
| lock, 450, 622 and 800 MHz | locked within the search limit in the band the model's curves give, held 200 cycles in that band with search and fail low, line error within 5 ps, status register in agreement |
| out_of_range, 150 and 1600 MHz | outside the line's range at every corner: search_fail and fail with the right code, held 100 cycles, never locked, and again after a restart |
| edge_of_range, 400 and 900 MHz | the outcome the model's curves give |
| every_band, bands 0 to 3 | a reference whose half period lies at the middle of the vctl window in that band locks in that band, so the search reaches every band |
| static_offset, +10 and -10 ps | a pump mismatch at the PFD's reset time, sized for the set's pump gain, settles the loop 10 ps off; locked asserts and holds 400 cycles, and the error is within 1.5 ps of the offset |
| temperature_ramp, hot to cold | lock at 105 C in band 1 with vctl 5 mV above the search's low trip, then a ramp to -40 C over 1450 cycles; lock and band hold |
| temperature_ramp, cold to hot | the same from -40 C to 105 C |
| disturbance | locked at 622 MHz, the reference steps to 900 MHz where the band cannot hold it on its outer trips and a faster band can, else to 450 MHz; lock drops, search starts again in the band of the lock and relocks in the other |
| step_within_band | locked at 622 MHz, the reference steps to where the band's vctl lies midway between the search's high trip and the outer one; lock and band hold 400 cycles |
| standby_relock | the line at 105 C: codes set, standby for 1 ms (77750 cycles), entry and exit order and counts, every code kept, line error within 5 ps 1 us after the release, locked again |
| standby_pin_during_search | the standby pin raised during a search: the search ends in track first, then entry starts with hold alone; standby holds 100 cycles and the release relocks |
| reset_during_search | rst_n falls during the search of band 1 at 450 MHz; the reset levels appear without a clock, and the search starts again in band 0 and locks |
| register_port | reset values, read back, read-only status, unmapped addresses, restart reads 0, codes reach the pins, the band that holds 450 MHz locks as the manual band and the band before it fails below |
| between_bands, band 0 slow end 815 and 800 ps | half a period between band 0's inner low trip and band 1's inner high trip: band 0 taken on the outer trips with the fallback bit, or fail code 3 where band 0 cannot reach |

The specification's reference range is 450 to 800 MHz, but the line reaches further. The edge_of_range cases check whatever the model's curves give at 400 and 900 MHz, and the out_of_range cases use 150 and 1600 MHz, which lie outside the line's range at tt, ss and ff, to show search_fail.

#### Results

Run trip-logic2, `signoff sim signoff/kaytap.toml logic --out /tmp/trip-logic2` on the committed RTL, cases and sets (model, no corner):

| Figure | Value |
|---|---|
| failures | 0 |
| misses | 0 |
| cases | 69 (23 on each set) |
| cpu_s | 88.1 s, about a third on each set, most of it in the 77750 cycles of standby |

| Case | tt | ss | ff |
|---|---|---|---|
| lock, 450 / 622 / 800 MHz | band 2 / 1 / 0 | band 1 / 0 / 0 | band 2 / 1 / 0 |
| edge_of_range, 400 / 900 MHz | band 2 / band 0 | band 2 / fail code 1 | band 2 / band 0 |
| every_band, bands 0 to 3 | 802.2, 579.9, 398.7 and 282.7 MHz | 645.0, 469.5, 326.2 and 231.3 MHz | 912.0, 672.8, 486.9 and 355.0 MHz |
| static_offset, +10 / -10 ps | 10.06 / -9.94 ps | 10.56 / -9.44 ps | 9.99 / -10.01 ps |
| temperature_ramp, hot to cold | held at 478.5 MHz, lowest vctl 0.719 V against 0.656 V | held at 410.1 MHz, 0.677 against 0.620 V | held at 525.2 MHz, 0.767 against 0.691 V |
| temperature_ramp, cold to hot | held, lowest vctl 0.689 V against 0.656 V | held, 0.650 against 0.620 V | held, 0.720 against 0.691 V |
| disturbance | to 450 MHz, relocked in band 2 | to 450 MHz, relocked in band 1 | to 450 MHz, relocked in band 2 |
| step_within_band | 857.2 MHz held in band 1 at 1.029 V | 888.3 MHz held in band 0 at 0.976 V | 1052.9 MHz held in band 1 at 1.081 V |

out_of_range (fail code 2 at 150 MHz, code 1 at 1600 MHz), standby_relock, standby_pin_during_search, reset_during_search, register_port and between_bands pass on every set.

The first sets generated from the earlier runs (before the line's re-size), which read each band's curve at its read period at every reference, failed 15 of 66 cases (rerun of the reverted sets on the present RTL). Nine came from the curves alone: at tt and ss the search found no band for 450 MHz (lock, reset_during_search, register_port and disturbance), and at ss band 0 did not reach 800 MHz. With the period slope all nine pass. Three more were the cold-to-hot ramps, from the model's fixed drift points of an earlier line that was 2.7% slower cold. With the fitted sets and those drift points the cold-to-hot ramps fail again at all three corners (run logic-drift, the temperature_ramp cases alone), and with the present line's drift they hold. The hot-to-cold ramps were a margin of the line and the monitor, not of the logic. Band 1 gains only 0.15 ns/V between 0.36 and 0.385 vdd at tt (0.29 at ss, 0.10 at ff, all read at 622 MHz), because the replica's steering pair has nearly stopped steering there. With the low search trip 39 mV above the outer one, a lock 5 mV above the search trip held 8.7, 13.7 and 5.9 ps of drift before the outer trip, while the line is 1.4% faster at -40 C than at 105 C (15.2, 17.6 and 13.8 ps at the ramp's periods), so vctl reached the outer trip near 75, 66 and 82 C and the sequencer searched again, as it should. The monitor's low search reserve is now about 90 mV, and the ramps hold (failure note on the logic bench's ramp at band 1's slow end). The band overlap between the inner trips on the sets falls by 4 to 5 points with it, to 10.6% at its least (ss, band 1 against band 2).

With the fitted sets the disturbance case also failed at tt. It chose its step by the search trips, and at tt band 1 still holds 900 MHz between the outer trips (554 ps at 1.049 V), so lock rightly held. The case now chooses its step by the outer trips, and step_within_band checks that such a step keeps the lock.

### Planted fault

`tests/faults/logic_skip_last_band.patch` makes the search treat band 2 as the last band. No reference from 450 to 800 MHz needs band 3 at any corner, so the lock cases do not see it. The every_band case for band 3, which only band 3 holds, ends in fail instead of lock on each set, and the logic bench reports it (`signoff sim signoff/kaytap.toml logic` on a patched copy of the tree with the present sets, `patch -p1` of the patch: 3 failures in 69 cases, every_band for band 3 at tt, ss and ff, run trip-fault).
