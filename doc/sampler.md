# Converters, lock sampler and divider

## Converter

Every tap has the same converter. Each input is coupled through an 80 fF MIM capacitor onto its own CMOS inverter (n 2 um, p 5 um), which is biased at its own threshold by 13 kohm of res_high_po from its output to its input. Two smaller inverters (n 0.84 um, p 2 um) follow on each side, DC coupled, and the last pair is cross-coupled weakly (W = 0.42 um, L = 0.3 um) so that both sides switch together. `out` is an inverter on the `inp` side, and the `inn` side drives an equal dummy. The output rises when `inp` rises, so the fb_c converter, with tap 4's inputs swapped, makes its rising edge from the falling edge of tap 4p just as ref_c does from the rising edge of tap 0p. With `line_en` low the feedback resistors are opened by series switches, `inp`'s gate node is pulled to vss and `inn`'s to vdd, so no stage draws crowbar current and `out` is parked low. `pb` is not used.

The coupling removes the tap common mode completely. The low feedback resistance is deliberate. The gate node relaxes toward the threshold between edges (about 0.1 ns), so each edge arrives partly differentiated. With 100 to 200 kohm the node sat far from the threshold before each edge and the first stage had to slew out of saturation on its crowbar current, which cost 50 to 90 ps more at small swing.

The converter is the weak point of the loop's static phase error, because the PFD sees any difference of rising delay between the tap 0 and tap 4 converters. The aim is a rising delay of 150 ps or less at tt, changing by 5 ps or less over swings of 0.1 to 0.6 V per side, common modes of 0.55 to 1.0 V and tap edges of 150 to 300 ps (20 to 80%). The common mode now costs nothing, but the swing still moves the delay by about 70 ps, and the delay at 0.1 V swing is 190 to 200 ps.

Delay is from the differential crossing of the input to `out` at vdd/2, on the eighth cycle. The taps are piecewise-linear sources through 2 kohm that start in the middle of a rising edge, so the coupling capacitors start at the tap's mean, and `out` drives two bench inverters and 6 fF of wire. Swing is per side, peak to peak. The rising delay is identical at common modes of 0.55, 0.8 and 1.0 V to the printed digit, so the table gives one column per edge and corner.

| Swing (V) | tt, 150 ps (ps) | tt, 300 ps (ps) | ss, 150 ps (ps) | ss, 300 ps (ps) | ff, 150 ps (ps) | ff, 300 ps (ps) |
|---|---|---|---|---|---|---|
| 0.1 | 198.6 | 192.8 | 388.2 | 416.1 | 75.0 | 24.8 |
| 0.2 | 174.1 | 168.5 | 325.5 | 373.1 | 58.8 | 5.1 |
| 0.4 | 149.3 | 143.0 | 254.5 | 306.9 | 47.4 | -8.0 |
| 0.6 | 134.4 | 125.0 | 219.3 | 256.4 | 45.2 | -9.2 |

| Figure | tt | ss | ff |
|---|---|---|---|
| rise_min_ps | 125.0 | 219.3 | -9.2 |
| rise_max_ps | 198.6 | 416.1 | 75.0 |
| rise_spread_ps | 73.7 | 196.7 | 84.3 |
| missing_edges | 0 | 0 | 0 |
| current_max_ua | 186 | 171 | 266 |
| standby_ua | 0.03 | 0.04 | 0.02 |
| standby_out_v | 0.000 | 0.000 | 0.000 |

ss is 105 C at 1.71 V and ff is -40 C at 1.89 V. The supply current at tt is 138 to 186 uA, highest at the smallest swing because the first stages then spend more of the cycle near their threshold. The first converter, run on this bench at tt, gives no edge in 6 of the 24 cases (every case at 0.55 V) and spreads 208 to 509 ps over the rest.

Note that the delay at ff with 300 ps edges is negative. The partly differentiated input lets a large, slow edge trip the chain before the differential crossing. This is harmless to the loop by itself but shows that the delay follows the slope of the edge, not only its crossing.

The coupling also turns a duty-cycle error of the tap into a delay shift. At tt with 0.2 V swing, a tap duty of 51% instead of 50% delays the rising output by 2.8 ps with 150 ps edges and by 5.5 ps with 300 ps edges. The swapped fb_c converter shifts the other way for the same duty error, so the ref_c to fb_c offset grows by up to twice these figures per percent.

The remaining swing dependence is the gain-bandwidth of the inverter chain. An inverter biased at its threshold at these currents reaches unity gain at about 12 GHz with an equal inverter as its load (13 ps), so a small, slow input takes a stage or two longer to reach a full CMOS level than a large one. A linear chain of diode-loaded inverters, which would make the delay independent of swing, measured 300 to 380 ps. ss at 105 C is the worst case, because the threshold current and with it the gain-bandwidth fall there.

Command, from `benches/`: `ngspice -b converter.sp`. The deck prints every case as `rise_ps_e<edge>_cm<cm>_sw<swing> = value` (with `fall_ps_...` and `current_ua_...`), then `rise_min_ps`, `rise_max_ps`, `rise_spread_ps`, `missing_edges`, `current_max_ua`, `standby_ua` and `standby_out_v`. A delay of -1 means that the output did not switch.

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

## Running the plain ngspice benches

`benches/converter.sp` and `benches/divider.sp` run as `ngspice -b converter.sp` from `benches/` at tt. The ss and ff rows come from copies with the `.lib` corner changed, `.temp` set (105 C or -40 C) and `vdd` set to 1.71 V or 1.89 V.
