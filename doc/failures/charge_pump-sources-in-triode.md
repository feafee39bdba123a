# Charge pump sources in triode

The first pump took its up sources straight from pb, at the bias core's density of 10 uA for W/L = 2. In this PDK the PMOS threshold is near 1 V, so pb sits near 0.44 V and those sources need about 0.4 V across them. Between the steering switch and vctl they were in triode, gave 100 uA instead of 150 uA, and the replica no longer tracked the main source (5% up-down mismatch). The pump now mirrors pb into its own PMOS diode (pbl) at a quarter of that density, which brings the sources' saturation voltage down to about 0.15 V.
