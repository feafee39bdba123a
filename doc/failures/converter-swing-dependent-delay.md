# Converter: rising delay follows the tap swing

The AC-coupled converter with self-biased inverters switches at every common mode and edge, but at tt its rising delay still moves from 199 ps at 0.1 V swing to 125 ps at 0.6 V (73.7 ps in all against a 5 ps aim), and at ss it spans 219 to 416 ps.

The first cut of this design used 100 to 200 kohm of feedback around the first inverter. Between edges the gate node then stayed near the tap's extreme, the first inverter's output sat near a rail, and each edge had to pull it out on the small crowbar current at the threshold. That gave 321 ps at 0.1 V and 200 ps at 0.6 V. A chain of diode-loaded inverters, which keeps every stage linear, was slower still (382 and 308 ps) because each gain-of-two stage has a time constant of about 90 ps at these currents.

Cutting the feedback to 13 kohm and making the first inverter 2.4 times the size of the next brought the numbers to those above. The rest of the spread is the gain-bandwidth of SKY130 inverters at their threshold (about 12 GHz into an equal load), so it has not been fixed. It stays out of the static phase error only while tap 0 and tap 4 have equal swings.
