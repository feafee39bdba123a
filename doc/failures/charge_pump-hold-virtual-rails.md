# charge pump: bias buses dragged by switched analog rails in hold

The first attempt to keep the pump biased through hold put every source, tail and mirror on a switched rail (a pfet head of W = 200 um to vdd and an nfet foot of W = 100 um to vss, shared by the main and replica paths) and left the gates floating. In hold ps is pulled to vss, so the main bank drew its switched rail down to about 1.0 V, and because most of pbl's capacitance is the banks' gate-to-source capacitance, pbl followed it down to about -0.1 V. The sinks pushed the foot rail up in the same way, and nb rose to 0.9 V. The coupling is undone when the rails come back, but over 1 ms at 105 C the buses sat at these levels with leakage paths open, and after the release pbl and vn took 65 to 130 ns to settle at tt (design deck, run pump3-long/Btt). At ff and 105 C the pump drew 2.6 uA in hold against 1.2 uA for the previous pump.

Fix: the currents are cut at the drains of the sources and tails, where the sources keep their own gate-to-source voltage, and the sinks share a foot (see the note on the sink's drain cut).
