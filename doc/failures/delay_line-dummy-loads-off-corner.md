# delay_line: dummy loads matched the taps at tt only

With the 622 MHz point moved into band 1, the ff run still missed tap_swing with 6.3%: tap 0 swung 0.493 V against 0.444 to 0.470 V on taps 1 to 4 (signoff line testbench, ff, schematic). AC runs at the point showed the dummy outputs 34 fF lighter than a tap at ff, 20 fF at tt and 8 fF at ss, where they were also 0.07 mS heavier. The converter's input at 622 MHz measured 44 fF at ff against 11 fF at ss, because its self-biased inverter's input resistance follows the nfet corner, while the dummies' 3.45 kohm of res_high_po did not. The dcc input, about 9 fF at every corner, was not in the dummy loads at all.

The series branch is now 130 fF into an nfet in triode (W=0.55 L=0.5, gate at vdd), and the shunt MIM is 25 fF for the dcc input and the wire.
