# Converters, lock sampler and divider

## Converter

Every tap has the same converter: an NMOS pair (W = 1 um, L = 0.15 um) on a 40 uA tail mirrored from one pb unit, diode PMOS loads, and a push-pull output that mirrors each side at 2:1 into one node, followed by two inverters. The output follows `inp`, so the fb_c converter, with tap 4's inputs swapped, makes its rising edge from the same input transition as ref_c. The rising output comes through a single PMOS mirror and the falling output through a PMOS and an NMOS mirror. Only rising edges of ref_c, fb_c and tap2_c are timed by the PFD and the samplers. With `line_en` low the tail and its reference are off and the output is parked low.

The converter is the weak point of the loop's static phase error, because the PFD sees any difference of delay between the tap 0 and tap 4 converters. The aim is a rising delay of 150 ps or less at tt, changing by 5 ps or less over swings of 0.1 to 0.6 V per side, common modes of 0.65 to 1.0 V and tap edges of 150 to 300 ps (20 to 80%). The present converter misses both by a wide margin, as the table shows.

Delay is from the differential crossing of the input to `out` at vdd/2, measured on the fifth cycle. The taps are pulse sources through 2 kohm, and `out` drives two bench inverters and 6 fF of wire. Swing is per side, peak to peak. A delay of -1 means that the output did not switch.

| CM (V) | Swing (V) | Rise, 150 ps edge (ps) | Fall, 150 ps edge (ps) | Rise, 300 ps edge (ps) | Fall, 300 ps edge (ps) |
|---|---|---|---|---|---|
| 0.65 | 0.1 | -1 | -1 | -1 | -1 |
| 0.65 | 0.2 | 660 | 563 | 694 | 583 |
| 0.65 | 0.4 | 416 | 443 | 475 | 498 |
| 0.65 | 0.6 | 317 | 347 | 382 | 411 |
| 0.8 | 0.1 | 392 | 369 | 426 | 390 |
| 0.8 | 0.2 | 325 | 338 | 362 | 365 |
| 0.8 | 0.4 | 269 | 294 | 310 | 329 |
| 0.8 | 0.6 | 241 | 266 | 282 | 304 |
| 1.0 | 0.1 | 273 | 292 | 305 | 326 |
| 1.0 | 0.2 | 239 | 254 | 269 | 285 |
| 1.0 | 0.4 | 218 | 237 | 241 | 257 |
| 1.0 | 0.6 | 208 | 229 | 229 | 247 |

These are tt figures. The supply current is 36 to 133 uA depending on common mode, and in standby it is 2 nA with `out` at 0 V. The ss and ff rows have not been rerun on this bench. The earlier bench (150 ps edge, 50 ohm source, no wire) gave a rising delay at 1.0 V and 0.3 V swing of 198 ps at tt, 244 ps at ss and 160 ps at ff.

Most of the spread comes from the common mode. The NMOS pair needs about 0.76 V of gate-source voltage for 20 uA at tt, so the tail leaves saturation below a common mode of about 0.9 V. At a fixed common mode of 1.0 V the swing alone moves the rising delay by 65 ps (150 ps edge), which is the effect that separated tap 0 and tap 4 in the first closed-loop run.

A version that couples each input through a 72 fF MIM capacitor onto gates biased at about 1.0 V through 90 kohm of res_high_po has no common-mode dependence at all. With a diode-loaded first stage (60 uA), a mirror-loaded second stage (40 uA) and an inverter with 20 kohm of feedback after it, it measured at tt (200 ps edge, same load) a rising delay of 296, 262 and 249 ps at swings of 0.1, 0.2 and 0.6 V, for 152 to 168 uA. It is too slow and still moves by 47 ps with swing, so it has not replaced the present converter. It also turns a duty-cycle error of the tap into a delay shift of about the duty error times the edge time, with opposite sign on the swapped fb_c converter. The back end (second stage and feedback inverter) takes about 200 ps of its delay because its gain-bandwidth is too low at these currents.

Command, from `benches/`: `ngspice -b converter.sp`. The deck prints every case as `rise_ps_e<edge>_cm<cm>_sw<swing> = value`, plus `rise_spread_ps`, `missing_edges`, `standby_ua` and `standby_out_v`.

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
