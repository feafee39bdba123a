# Converter: no output at low tap common mode

The first converter gives no output edge at all with a tap common mode of 0.65 V and 0.1 V swing per side at tt, and takes 660 to 690 ps at 0.2 V. Its rising delay spans 208 to 694 ps over swings of 0.1 to 0.6 V and common modes of 0.65 to 1.0 V, against a 5 ps aim.

The cause is the NMOS input pair. At W = 2 um and L = 0.15 um an nfet_01v8 needs a gate-source voltage of 0.76 V for 20 uA at tt (0.80 V at ss, room temperature), so below a common mode of about 0.9 V the tail is squeezed into triode and the pair current, and with it the gain and speed, fall with the common mode. A PMOS pair is no better: it needs 0.90 V source-gate for 20 uA, which leaves no tail headroom above 0.85 V.

Coupling each input through a MIM capacitor onto gates biased by res_high_po from a diode reference removed the common mode entirely (identical delays from 0.65 to 1.0 V). That version, with a diode-loaded first stage, a mirror-loaded second stage and a resistor-feedback inverter after it, still took 249 to 296 ps at tt. The present converter couples each input onto a self-biased inverter chain instead, which switches at every common mode from 0.55 to 1.0 V. Its remaining swing dependence has its own note.
