# Converters, lock sampler and divider

## Converter

Every tap has the same converter: an NMOS pair (W = 1 um, L = 0.15 um) on a 40 uA tail mirrored from one pb unit, diode PMOS loads, and a push-pull output that mirrors each side at 2:1 into one node, followed by two inverters. The output follows `inp`, so the fb_c converter, with tap 4's inputs swapped, makes its rising edge from the same input transition as ref_c. The rising output comes through a single PMOS mirror and the falling output through a PMOS and an NMOS mirror, so the falling edge is 15 to 30 ps slower. Only rising edges of ref_c, fb_c and tap2_c are timed by the PFD and the samplers. With `line_en` low the tail and its reference are off and the output is parked low.

Delay from the differential crossing of the input to `out` at vdd/2, with a 150 ps tap edge, swing per side peak to peak, output loaded by two inverters:

| Corner | CM (V) | Swing (mV) | Rise (ps) | Fall (ps) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 0.8 | 150 | 322 | 329 | 70 |
| tt | 1.0 | 150 | 222 | 239 | 122 |
| tt | 1.0 | 300 | 198 | 217 | 112 |
| tt | 1.2 | 300 | 190 | 209 | 120 |
| ss | 0.8 | 150 | 417 | 414 | 65 |
| ss | 1.0 | 300 | 244 | 260 | 107 |
| ss | 1.2 | 300 | 231 | 246 | 119 |
| ff | 0.8 | 150 | 229 | 237 | 84 |
| ff | 1.0 | 300 | 160 | 182 | 121 |
| ff | 1.2 | 300 | 156 | 176 | 128 |

At 1.0 V and 300 mV the rising delay spans 160 to 244 ps over the corners. Standby current is 2 nA at tt (11 nA at ss) with the output at 0 V. The supply is 0.11 to 0.12 mA at a common mode of 1.0 V or above, a little over the 0.1 mA budget, because the output mirrors carry up to 80 uA during each edge.

## Lock sampler

The sampler has five static master-slave flops built from transmission gates and clocked keepers. The early and harmonic flops sample fb_c and tap2_c at ref_c. The window flops sample fb_c at ref_c delayed by t_w and fb_c delayed by t_w at ref_c, so fb_c is inside the window when the first reads 1 and the second 0. The delays are two inverter stages on each of ref_c and fb_c, and every chain end carries four equal gate loads, so the window is symmetric about the early threshold.

The flops' setup time would put every threshold about 38 ps before ref_c. We offset it with one slow inverter (L = 0.28 um) in front of the ref_c chains, and the ref_c flops take the falling edge of that inverted clock.

The sticky `outside` flop is clocked on the falling edge of ref_c, half a period after the window flops have settled. Its next state is `(outside or miss) and not outside_clear`, where miss is `not window_early or window_late`. `outside_clear` is therefore synchronous: it clears `outside` at the next falling edge of ref_c and must be held for at least one ref_c cycle, which a level from the logic at clk_div always is. While it is high no miss is recorded. Every flop is static, so the outputs hold when the converters park ref_c, fb_c and tap2_c low in standby.

The bench walks fb_c and tap2_c against ref_c by 1 ps a cycle from -150 ps, both driven from pulse sources through 50 ohm and bench inverters, and reports the offset at the ports (rising fb_c minus rising ref_c) where each flop changes state, less half a step. `outside_clear` is high for offsets of -20 to -10 ps.

| Figure | tt |
|---|---|
| early_50_ps | -10.4 |
| window_early_50_ps | 71.5 |
| window_late_50_ps | -96.5 |
| harmonic_50_ps | -5.5 |
| t_w_ps | 84 |
| window_center_ps | -12.5 |
| outside_set | 1 |
| outside_cleared | 1 |
| outside_again_ps | 72 |
| sampler_current_ua | 135 |

Command: `signoff sim signoff/kaytap.toml sampler --corner tt` (schematic). ss and ff have not been run yet.

Two aims are missed. t_w is 84 ps against 50 to 70 ps, and the supply is 135 uA against 50 uA, because fb_c and tap2_c toggle every cycle and so does every flop node. The window centre sits 12.5 ps before ref_c, so a lock error of +25 ps (fb_c late) still leaves 47 ps of margin, and -25 ps leaves 71 ps.

## Divider

Three TSPC flops, each with its output node fed back to its input, toggle on every rising edge from any start state and need no reset. Every device is at minimum width, and a small inverter after each flop keeps the next stage's clock load off the dynamic node. Two inverters drive `clk_div`.

| Corner | Input (MHz) | Ratio | Power (uW) |
|---|---|---|---|
| tt | 450 | 8 | 14.4 |
| tt | 622 | 8 | 20.5 |
| tt | 800 | 8 | 26.2 |
| ss | 622 | 8 | 18.7 |
| ss | 800 | 8 | 24.1 |
| ff | 622 | 8 | 21.2 |
| ff | 800 | 8 | 27.8 |

Power counts the divider's own supply, without the buffer that makes `refd`. A run that ramps the supply from 0 V in 1 ns with the clock running divides by 8 from the second output edge at tt.

## Running the hand benches

`benches/converter.sp` and `benches/divider.sp` run as `ngspice -b converter.sp` from `benches/` at tt. The ss and ff rows come from copies with the `.lib` corner changed, `.temp` set (105 C or -40 C) and `vdd` set to 1.71 V or 1.89 V.
