# Reference buffer and duty-cycle corrector

The reference buffer turns the CMOS reference into the complementary drive of the dummy stage in front of tap 0. The loop locks the line so that D equals T minus the high time of tap 0, so the duty-cycle corrector (dcc) low-passes tap 0 and integrates the difference of its two filtered sides onto the buffer's trim input until tap 0 sits at 50%.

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
| supply current, running | 0.17 mA |
| supply current, line_en low | 20 uA |

## dcc

Each side of tap 0 goes through 90 kohm of res_high_po (w=0.35, l=100) onto 0.2 pF of MIM, an 18 ns pole. The OTA is a current-mirror OTA with an nfet input pair (W=20 L=1, weak inversion, 10 uA tail from pb) and pfet mirrors of W=16 L=4. Its output charges 5 pF of MIM on trim. The DC gain is about 530 and the systematic input offset is zero near 0.84 V of output (0.14 mV at 0.9 V). Tap 0 sits at a common mode of about 0.72 V with about 0.46 V of single-ended swing, so 1 ps of duty error gives about 0.57 mV between the filtered sides.

We chose a fast loop so that the testbench settles in about 1 us. With 93 uS, 5 pF and a buffer slope near 800 ps/V at the working point, the loop time constant is about 120 ns, against the 18 ns filter. The ripple on each filtered side is about 10 mV peak to peak, and it moves trim by well under 1 mV. A slower loop needs a larger trim capacitor, because the filter must stay well above the crossover (a 70 ns filter rang).

With line_en low the bias is broken, every mirror gate goes to its rail, and trim floats on its capacitor.

## Testbench results

The `dcc` testbench drives the reference through 50 ohm and two inverters, runs ref_buffer, the real delay_stage as the dummy stage (loaded by two further stages and 30 fF a side), and the dcc closing trim. Trim starts at 0.9 V. The duty error is the mean high time of tap 0 (at the crossing of tap0p and tap0n) over 32 cycles ending at 1.5 us, minus half the measured period. Then line_en goes low and trim is read 100 ns and 1.1 us after the standby step.

Command: `signoff sim signoff/kaytap.toml dcc --corner tt` (48/52 reference). The 52/48 case is a hand run of the same deck with `.param duty=0.52` and the kit's tt models.

| Figure | 48/52, tt | 52/48, tt |
|---|---|---|
| tap0_duty_error_ps | -5.4 | +11.8 |
| trim_v (V) | 0.883 | 0.998 |
| trim_hold_drift_mv over 1 us | 0.004 | 0.003 |
| trim step on entering standby (mV) | +2.7 | +8.6 |
| ref_buffer_ma | 0.171 | 0.170 |
| dcc_ma | 0.027 | 0.027 |

The residual does not yet meet 3 ps. Its sign follows the reference's duty error, so part of it is either a loop that has not fully settled in 1.5 us or a difference between the filtered average of tap 0 and its crossing duty. The trim step on entering standby comes from the mirror gates swinging to the rails, and it would shift tap 0 by a few ps on leaving standby.
