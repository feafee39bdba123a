# loop: stall 57 ps from lock at ss_cold

At the ss_cold crossing (ss, 1.71 V, -40 C, high resistors and capacitors) the loop bench started in band 1 at vctl 0.834 V, pulled vctl to 0.870 V in about 80 cycles and then held it within 0.02 mV with the line 861 ps long at both edges, 57 ps from lock (run cross-loop-ss_cold, schematic). locked, static_phase_error and output_spacing (23.2 ps) miss there.

Tap 0's high time was within 0.2 ps of T/2, and the pump testbench at ss_cold with its null taken at 0.87 V read 1.39 ps (run cross-pump-ss_cold-vnull087), so neither the dcc nor the PFD and pump hold the loop off. In the loop's last cycles tap 0 swung 0.35 V pp and tap 4 0.56 V pp. Each tap reaches the PFD through a converter whose rising delay follows the tap's swing (Converter: rising delay follows the tap swing), so we take the 57 ps to be the two converters' delay difference on these swings. It was not confirmed with a converter run.

Fix: none yet. The low tap 0 swing is the dummy loads' shortfall at slow and cold (Delay line, Known shortfalls), so a dummy chain that matches a tap in temperature as well as process would take out the cause, and a converter whose delay does not follow the swing would take out its effect on the loop.
