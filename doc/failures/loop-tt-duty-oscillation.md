# loop bench: tt reads unlocked, with the line's duty oscillating every 11 cycles

With the regenerating line and the resized dcc, the tt loop run (`signoff sim signoff/kaytap.toml loop --corner tt`) settles to a static phase error of 1.9 ps, yet reads locked = 0. Over its last 40 cycles the error swings between -34 and +37 ps with a period of about 11 cycles, and vctl follows it by about 3 mV, against the lock flag's 10 ps and 2 mV. The ss run of the same design reads locked = 1 with its error steady within 1 ps.

Split, from runs of the same tt deck by plain ngspice:

| Run | Error over the last 40 cycles | tap 0 high time minus T/2 |
|---|---|---|
| loop with the dcc running | -34 to +37 ps, period about 11 cycles | -18 to +21 ps, same period |
| loop with the trim held at 0.9 V by a source | -11 to +16 ps, no clear period | -5 to +9 ps |
| open loop, vctl held, earlier dcc | tap 0 to tap 4 delay 593 to 928 ps, the trim swinging 0.70 to 0.80 V over about 25 cycles | |

So about three quarters of the wander is the dcc's trim loop, which acts on tap 0's duty through the reference buffer, and the rest is the line's own. The rising and falling errors move in opposite directions, which is a duty oscillation, not a delay one. The stages couple each input through 162 fF onto 20 kohm (3.2 ns, two periods), so a duty change moves every gate's baseline within a few cycles, and the buffer trim's settled effect on tap 0 has the opposite sign to its fast one (Reference buffer and duty-cycle corrector, Closing the dcc on the line trim).

Closing the dcc on the last dummy stage's gate bias removes the creep and the sign reversal in the dcc bench, but that attempt left too little margin at ss and was not committed. The lock rows stay listed until the dcc acts through a trim that holds at DC and the stages' coupling is slow enough that a duty step does not ring along the line.
