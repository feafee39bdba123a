# output_buffer: mirror amplifier fed its parked output in standby

The first standby run at tt (run standby1) drew 672.6 uA from the IP, of which each output buffer took 148.4 uA, 593.7 uA for the four. In standby the pairs' gates sit at vdd (their resistor loads carry no current), so the second mirror amplifier's diode fed its own parked output b through both halves of its pair and the park nfet, with the tail off. The two mirror amplifiers now take their supply through one pfet switch on the inverted line_en (W=8, about 10 mV at the 60 uA they draw when running), and a buffer draws 0.8 uA in standby (run standby2). The switch sits in both mirrors alike, so the two amplifiers stay matched, but the loop's output spacing and power were not rerun with it.
