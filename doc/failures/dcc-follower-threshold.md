# dcc: a standard pfet follower could not reach the line's gate bias

The trim follower must put trim near 0.58 vdd (1.0 to 1.1 V) while its gate, the integrator, stays inside the OTA's output range. A pfet_01v8 follower (W=4 L=0.5 on 10 uA, in its own well) needed 1.14 V of source-gate voltage at tt, so trim sat above gbias even with the integrator at 0 V, tap 0 stopped switching and the loop could not pull it back within the run. The follower is now a pfet_01v8_lvt in its own well on its source, which sits about 0.6 V below trim at all three corners (DC sweep of the follower alone).
