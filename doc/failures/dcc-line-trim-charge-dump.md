# dcc: the line's coupling capacitor dumped charge into the integrator

With trim tied straight to the bias resistor of the last dummy stage, the integrator capacitor also held the far end of that stage's 162 fF coupling capacitor. Every common-mode step of the line (standby entry and exit, a preset of vctl) moved the gate, and the gate returned to trim through 20 kohm, carrying the coupling charge into the integrator. In the dcc testbench on a line with that trim (tt, 48/52 reference, recovery=1) trim rose by 12.6 mV during standby, which is about 90 ps of tap 0 duty at 7 ps per mV, and tap 0 ended 22 ps above T/2 after standby and 23.6 ps below after the preset, still recovering. Trim is now driven by a source follower, so the integrator only sees the follower's gate.
