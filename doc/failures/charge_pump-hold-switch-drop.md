# Charge pump hold switch drop

Hold first cut the supply of the up sources with series PMOS switches, one for the main sources and one for the replica, bias and OTAs. The two switches dropped different voltages (11 and 9 mV), and at 0.15 V of overdrive 2 mV of source voltage moves the current by about 2.5%, so up and down differed by 2 to 5%. Hold now parks the gates instead (pbl to vdd, the NMOS tail bias and the sink gate to vss), and every source sits directly on vdd.
