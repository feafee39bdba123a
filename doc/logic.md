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

A search starts in band 0 (the fastest) with vctl preset to the minimum-delay end. After PRESET_CYCLES the preset is released and pfd_en raised together; the PFD arms on the next falling edge of ref_c, so the first edge pair it sees is the right one. The loop then has SETTLE_CYCLES (400 reference cycles) to slew across the band, which is enough for the slowest loop (a = 0.02). Throughout the search `search` is high, so the monitor uses its inner trips, which sit about 35 mV inside the outer ones. That reserve is meant to hold the line's temperature and supply drift (22 ps over -40 to 105 C at tt, about 16 mV at the typical gain), so that a band accepted hot still holds the lock cold. Near a band's slow end, where the line's gain falls, the reserve may be too small (see the logic bench below).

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

Bench `logic` (`python3 -m kaytap.logicbench`) runs the cases of `tests/logic/logic_cases.py` under cocotb and Icarus. `tests/logic/harness.py` closes the RTL around the sampled loop model (`kaytap/model.py`): on every falling edge of clk_div it reads the logic's outputs, advances the model by eight reference cycles with them, and drives the model's vctl_high, vctl_low, early, outside and harmonic back into the logic for the next rising edge. Every case starts from reset with its own parameter set. The bench runs the whole list of cases once on each corner's set (the environment variable KAYTAP_LOGIC_CORNER tells the cases which), prints each case with its corner and result, then failures and cases over all three sets, and its CPU time (cpu_s).

The parameter sets are in `tests/cases/logic_parameters.toml`, one a corner. The file is generated by `python3 -m kaytap.logicsets --model RUN... --sampler RUN...` from one run of bench model and one of bench sampler at each corner, and its header and each set's source lines name those runs. Each model run is made at the corner's own temperature with every band read:

    KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner C --at temp=T -j 1 --out /tmp/model-RUN-C

A set holds the measured trips (outer and search pairs), the up and down currents of every pump code, the pump gain, the reset time, the filter capacitance, the bias lag, the held droop over 1 ms, the dcc's step and time constant, the window from bench sampler and the four bands. A band is the fixed-level readings of the record run where the band has them (0.60, 0.475, 0.41 and 0.36 vdd), else the fit's own readings, which for band 0 are its two end levels. Bands 0 and 1 are read at 622 MHz and bands 2 and 3 at 320 and 240 MHz. The line's delay follows the reference period by about 0.14 ps per ps through its stages' coupling (Sampled loop model, Results), which the model does not carry, so a band's curve is right near the frequency it was read at. Band 1 at 450 MHz, for example, reads some 80 ps longer than its 622 MHz curve, and the curves show less overlap between bands 1 and 2 than the line has.

| Case | Checks |
|---|---|
| lock, 450, 622 and 800 MHz | locked within the search limit in the band the model's curves give, held 200 cycles in that band with search and fail low, line error within 5 ps, status register in agreement |
| out_of_range, 150 and 1600 MHz | outside the line's range at every corner: search_fail and fail with the right code, held 100 cycles, never locked, and again after a restart |
| edge_of_range, 400 and 900 MHz | the outcome the model's curves give (see below) |
| every_band, bands 0 to 3 | a reference whose half period lies at the middle of the vctl window in that band locks in that band, so the search reaches every band |
| static_offset, +10 and -10 ps | a pump mismatch at the PFD's reset time, sized for the set's pump gain, settles the loop 10 ps off; locked asserts and holds 400 cycles, and the error is within 1.5 ps of the offset |
| temperature_ramp, hot to cold | lock at 105 C with vctl 5 mV above the search's low trip in band 1, then a ramp to -40 C over 1450 cycles; lock and band hold (S3 of the design review) |
| temperature_ramp, cold to hot | the same from -40 C to 105 C |
| disturbance | locked at 622 MHz, the reference steps to 900 MHz where a faster band holds it, else to 450 MHz; lock drops, search starts again in the band of the lock and relocks in the other |
| standby_relock | the line at 105 C: codes set, standby for 1 ms (77750 cycles), entry and exit order and counts, every code kept, line error within 5 ps 1 us after the release, locked again |
| standby_pin_during_search | the standby pin raised during a search: the search ends in track first, then entry starts with hold alone; standby holds 100 cycles and the release relocks |
| reset_during_search | rst_n falls during the search of band 1 at 450 MHz; the reset levels appear without a clock, and the search starts again in band 0 and locks |
| register_port | reset values, read back, read-only status, unmapped addresses, restart reads 0, codes reach the pins, the band that holds 450 MHz locks as the manual band and the band before it fails below |
| between_bands, band 0 slow end 815 and 800 ps | half a period between band 0's inner low trip and band 1's inner high trip: band 0 taken on the outer trips with the fallback bit, or fail code 3 where band 0 cannot reach |

The specification's reference range is 450 to 800 MHz, but the line reaches further. The edge_of_range cases check whatever the model's curves give at 400 and 900 MHz, and the out_of_range cases use 150 and 1600 MHz, which lie outside the line's range at tt, ss and ff, to show search_fail.

| Figure | Value | Run |
|---|---|---|
| failures | 15 | `signoff sim signoff/kaytap.toml logic -j 1 --out /tmp/model-logic-final` on the committed RTL, cases and sets |
| cases | 66 (22 on each set) | same |
| cpu_s | 63.7 s, about a third on each set, most of it in the 77750 cycles of standby | same |

These sets do not pass. Two groups of cases fail on them, and neither is a fault of the RTL.

The first group comes from the band curves. Bands 0 and 1 are read at 622 MHz and bands 2 and 3 at 320 and 240 MHz, and the model reads each curve at every reference. At tt the curves then leave a gap around 450 MHz: band 1 reaches about 900 ps at its search low trip, and band 2, read at a 3.2 ns period, is 1111 ps only at its search high trip, so half of 450 MHz falls between the bands once the search reserve is kept. The search then ends with fail code 3, and lock at 450 MHz, reset_during_search and register_port (both at 450 MHz) and disturbance (which steps to 450 MHz where 900 MHz lies above band 0) fail. At ss band 0 reads 649 ps at its search high trip at 622 MHz, so 800 MHz (625 ps) is above the range there too. On the line both bands would read shorter at their faster periods (about 0.14 ps per ps of period, 80 to 130 ps here), which closes the gap. The fix is a record run that reads each band at the frequencies of the cases (band 2 at 450 MHz, band 0 also at 800 MHz), or a model whose curves follow the period.

The second group is temperature_ramp in both directions at every corner. Band 1 flattens at its slow end (at tt 910 ps at 0.648 V and 894 ps at 0.738 V at 622 MHz, a gain of -0.19 ns/V against -0.9 ns/V at the lock point), because the replica's steering pair nearly stops steering there. A lock 5 mV above the search's low trip in band 1 therefore holds only a few ps of the line's temperature drift within the 39 mV reserve (0.7% from 105 C down to 76 C moves vctl below the outer trip at 0.656 V). The earlier sets drew every band as a straight line between the line bench's window ends, which hid the flat end. This is the design review's S3 again, now on measured curves, and it needs either a larger reserve at a band's slow end or bands whose slow ends overlap the next band by the drift.

Every other case passes at every corner: lock at 622 MHz (band 1 at tt and ff, band 0 at ss), lock at 450 MHz at ff (band 2) and at 800 MHz at tt and ff (band 0), disturbance, reset_during_search and register_port at ff, out_of_range with fail code 2 at 150 MHz and code 1 at 1600 MHz, edge_of_range (400 MHz in band 2, 900 MHz above range), every_band in bands 0 to 3, static_offset at +10 and -10 ps (settled within 0.5 ps of the offset), standby_relock, standby_pin_during_search and between_bands.

### Planted fault

`tests/faults/logic_skip_last_band.patch` makes the search treat band 2 as the last band. No reference from 450 to 800 MHz needs band 3 at any corner, so the lock cases do not see it. The every_band case for band 3, which only band 3 holds, ends in fail instead of lock on each set, and the logic bench reports it (run on a patched copy of the tree, `patch -p1` of the patch: 18 failures in 66 cases, the 15 above and every_band for band 3 at tt, ss and ff). Because the unpatched sets already fail, the row logic_bench fails with and without the fault, so signoff's fault check cannot tell them apart until the failures above are mended.
