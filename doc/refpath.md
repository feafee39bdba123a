# Reference buffer and duty-cycle corrector

The reference buffer turns the CMOS reference into the complementary drive of the first dummy stage in front of tap 0. The PFD compares tap 0 with the inverted tap 4, so the loop sets the line delay D to T minus the high time of tap 0, and tap 0 must be at 50% duty within 3 ps. The duty-cycle corrector (dcc) limits tap 0 through a differential chain that keeps its p-minus-n crossings, low-passes the limited signal and integrates the difference onto the buffer's trim input until tap 0's high time is T/2.

## ref_buffer

An input inverter sharpens the reference. Its output feeds refd through one more inverter, which is never gated, and a trim stage whose falling edge is starved by an nfet with its gate on trim (W=3 L=0.5, beside a fixed W=0.42 L=1 leg). The rising edge has a fixed starved current. A higher trim speeds the falling edge of the trimmed node, so outp falls earlier and its high time shrinks. Only one edge is trimmed because pfet_01v8 needs about 1 V of source-gate voltage, so a pfet on trim could not share the range.

An inverter restores the trimmed edge before the split into the two outputs. The outp path is an inverter, a NAND with line_en and the output inverter. The outn path has a pass gate in place of the inverter, then a NOR with the inverted line_en and its output inverter. Weak cross-coupled inverters pull the two crossings together. With line_en low the NAND and NOR park outp low and outn high, and the trim stage's rise source is switched off, so nothing toggles except the input inverter and refd.

Trim sweep at tt, 622 MHz, 50% reference, outputs loaded by two W=4 L=0.15 gates and 10 fF each (hand run of a sweep deck kept outside the repository):

| trim (V) | outp high time minus T/2 (ps) |
|---|---|
| 0.7 | +131 |
| 0.8 | +65 |
| 0.9 | +4 |
| 1.0 | -37 |
| 1.1 | -63 |
| 1.2 | -78 |
| 1.4 | -91 |

The no-correction point is near 0.9 V, and plus or minus 65 ps are reached between about 0.8 and 1.1 V. The outp rising crossing leads the outn falling crossing by 2.4 ps and the falling pair differs by 3 to 9 ps (depending on trim), with the crossing at 0.94 to 1.01 V.

| Figure at tt | Value |
|---|---|
| supply current, running, 30 fF loads (previous testbench) | 0.17 mA |
| supply current, running, driving the first dummy stage (dcc testbench) | 0.23 mA |
| supply current, line_en low | 20 uA |

The trim reaches tap 0 through two dummy stages whose input coupling and limiting compress the buffer's duty change, so tap 0 moves only about 190 ps per volt of trim near 0.9 V at tt (dcc bench, hand run, 19 mV of trim for 3.6 ps), against about 400 to 650 ps/V at the buffer's own output.

## dcc

The dcc is a limiter on tap 0, a two-pole low-pass and an integrating OTA.

| Part | Devices | Purpose |
|---|---|---|
| input stage (dcc_input), one on every tap | pfet pair W=8 L=0.15, 20 uA tail from pb, 20 kohm res_high_po loads | DC-coupled, so its output crosses where tap0p crosses tap0n. A pfet pair suits the 0.45 to 0.95 V tap common mode. Taps 1 to 4 carry identical stages whose outputs are unused, so every tap carries the same load, about 8 fF a side. |
| second stage | same pair and tail, 20 kohm | gain |
| third stage | same pair and tail, 40 kohm | steers its whole tail, so the mean of o3p minus o3n is 0.8 V times (2 duty - 1), 1 mV per ps of duty at 622 MHz, whatever the edge shapes |
| low-pass, each side | 100 kohm and 20 fF, then 25 kohm into the OTA gate | two poles near 2 ns, 9 mV of differential ripple |
| OTA | pfet pair W=20 L=0.5 on 40 uA, nfet mirrors W=16 L=4, pfet mirror W=8 L=1 | gm 224 uS, 1.25 mV of systematic input offset at 0.9 V of trim (about 1 ps) |
| integrator | 1.5 pF of MIM on trim | sets the loop time constant |

The limiter stages are fast enough to limit at 622 MHz (the last stage swings its full 0.8 V), and its output duty follows tap 0's within about 1 ps at tt. A differential chain has antisymmetric edges, so its mean follows the crossings and not the tap's waveform shape.

The offset of the OTA comes from the drain voltages of its mirrors: the nfet diodes sit near 0.7 V while the output device sees trim at about 0.9 V. The nfet mirrors are L=4 for that reason. A cascode on the sinking device would remove most of the remaining 1 ps. The random offset of the input pair (W=8 L=0.15) was not simulated; mismatch samples of the dcc bench are still to be run, and the tap's slope of about 0.66 mV per ps means every mV of pair offset costs about 1.5 ps.

The OTA's output reaches trim through a transmission gate (W=4 nfet and pfet) that is closed only while line_en is high and hold is low. The sequencer raises hold two clk_div cycles before line_en falls and drops it one clk_div cycle after pfd_en rises at standby exit, so trim is frozen while the line stops and restarts. Without that, the restarting line gave the limiter a full-scale error for about 20 cycles and trim ran to the rail (see the failure notes). The OTA keeps running on hold, because switching it on with the switch closed kicked trim. In standby every stage and the OTA are switched off and the OTA's mirror gates go to their rails, every tap's input stage alike.

| Port | Direction | Meaning |
|---|---|---|
| line_en | in | high runs the limiter, low switches the whole dcc off |
| hold | in | high freezes trim, as for the pump |
| tap0p ... tap4n | in | tap 0 is sensed, taps 1 to 4 carry equal input stages |
| trim | out | reference buffer trim, higher shortens tap 0's high time |

## Testbench

The `dcc` testbench drives the reference through 50 ohm and two inverters into ref_buffer, which drives the line's front as instances of delay_stage and load_bank (the two dummy stages with the bank between them, tap 0 with its bank and stage 1, tap 1 with its bank). Tap 0 carries its real loads: stage 1, a converter (ref_c, with 12 fF for the PFD, sampler and wire), two interpolators as in the top level (codes 8), the bank, the dcc input and 8 fF of wire a side. Tap 1 carries its bank, 8 fF of wire, the other four dcc inputs and 36 fF for the rest. The replica bias sets vbn from vctl = 0.84 V in band 1. Trim starts at 0.9 V, the no-correction point.

For each of the 48/52, 50/50 and 52/48 references the testbench runs 80 cycles and measures tap 0's high time at every p-minus-n crossing pair. It prints:

| Figure | Meaning |
|---|---|
| tap0_duty_error_ps | absolute mean of tap 0's high time minus T/2 over the last 20 measured cycles (about cycles 59 to 78), once for each duty (row dcc_duty, 3 ps) |
| tap0_duty_error_signed_ps | the same with its sign |
| trim_move_mv | mean trim over the last cycle minus that of the cycle 20 cycles before |
| settle_cycles | cycles from the start after which every cycle's error stays within 1 ps of the settled mean |

With `recovery=1` the same deck adds standby (line_en low for nstandby cycles), a run, a preset (vctl to 0.62 vdd for npreset cycles) and a run, and prints the recovery cycles and final errors after each, and the trim's drift during standby.

## Results

Schematic, `signoff sim signoff/kaytap.toml dcc --corner tt|ss|ff`, run before the last change to the trim switch (the OTA now keeps running on hold), so these figures are of the previous switch and the runs on the committed dcc are still to be made. Each cell gives tap0_duty_error_ps, then trim_move_mv over the last 20 cycles.

| Reference | tt | ss | ff |
|---|---|---|---|
| 48/52 | 1.55, 0.96 | 2.85, 1.27 | 1.20, -0.49 |
| 50/50 | 1.96, 3.85 | 2.58, 1.54 | 2.25, 2.65 |
| 52/48 | 2.93, 8.68 | 2.91, 5.74 | 3.88, 13.75 |

The row dcc_duty (3 ps) is missed at ff with the 52/48 reference, and the trim still moves by up to 14 mV over the last 20 cycles of the 80-cycle run, so the loop has not fully settled there. The settle_cycles figure was 38 to 79.

## Tap 0's duty error before the change

The previous dcc low-passed tap0p and tap0n (90 kohm and 0.2 pF a side) and nulled the difference of their means with a 5 pF integrator, a loop time constant of about 120 ns. Its 20.3 ps on tap 0 in the loop run splits into the parts below.

| Part | Size | Source |
|---|---|---|
| Waveform shape: crossing duty where the mean of tap0p minus tap0n is zero | +3.0 ps | dcc bench with tap 0's real loads, tt, first run of the new testbench, whose trim wandered from 0.90 to 1.29 V, fit of crossing error against mean over 17 windows of 5 cycles (4.2 ps per mV, means from -9.3 to -6.8 mV, so the zero point is extrapolated) |
| Mean left by a loop that had not settled | 5.6 mV of mean, the remaining 17 ps | loop bench, tt, 220 cycles (trim still rising 2.7 mV over the last 20 cycles) |
| Systematic OTA offset | 0.14 mV, about 0.6 ps | operating point at 0.9 V of trim |

So even a settled loop of that kind would have left about 3 ps from the shape of tap 0 alone. Sensing ref_c instead does not work either, because the converter holds its own output duty (see the failure notes): in the bench ref_c was 74 ps short of T/2 high while tap 0 was 26 ps short.
