# loop bench: tt reads unlocked, with the line's duty wandering

With the regenerating line and the resized dcc, the tt loop run (`signoff sim signoff/kaytap.toml loop --corner tt`) settled to a static phase error of 1.9 ps, yet read locked = 0. Over its last 40 cycles the error swung between -34 and +37 ps, against the lock flag's 10 ps.

The first split blamed the dcc, because holding its trim cut the swing to -11 to +16 ps, and the buffer trim's settled effect through the AC-coupled dummy stages did have the wrong sign. Moving the trim to the last dummy stage's gate bias fixed that sign, but the wander stayed (Reference buffer and duty-cycle corrector, The loop at tt).

The cause was the loop testbench's time step. Its `tran` gave ngspice no maximum step, so it stepped up to T/50 (32 ps), and every crossing carried a few ps of numerical error. Each stage's coupling network integrates such errors into its gate's mean, so they showed up as a wander of the duty and the delay. The tt top level with vctl and the trim held by sources wandered by 41 ps at 32 ps steps and by 0.72 ps at 10, 16 and 20 ps steps (Delay line, Duty at the lock point, and runs me-top-tt-s16 and -s20).

The loop, model and start decks now step at most 20 ps, as the dcc testbench already did, and the line testbench 10 ps. With that step the tt loop reads locked = 1 (run me-loop3-tt).
