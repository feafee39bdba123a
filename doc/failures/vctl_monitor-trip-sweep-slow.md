# vctl monitor trip sweep too slow

The monitor's four trips were first found with a DC sweep of the monitor input in the hold bench, 1 mV a point from 0.4 to 1.3 V. Every point solved the whole held deck, and with the pump's parked nodes ngspice fell back to gmin stepping at each one, so the sweep took 7 CPU minutes for a bench whose droop run takes 9 s. In the pump bench it was slower still, with the PFDs' dynamic nodes. The trips now come from the hold bench's own transient: a 0.5 to 1.2 V ramp over the 1 ms run on two monitors, with 1 us steps, which agreed with the sweep within 0.2 mV at tt and costs nothing extra.
