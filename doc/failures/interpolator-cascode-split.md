# Interpolator weights followed the output voltage and the code levels

Every pair device splits its current between unit cascodes to the output and to the dump. With the units at L=0.15 the split followed the drain voltage, so on 0.58 V pp sine taps the output at code c was not the weighted sum of the two pure-tap outputs. Against the weighted sum of the code 0 and B waveforms, the crossing came 3.3 ps early at code 1, 16.5 ps early at code 8 and 7.6 ps early at code 15 (design deck at tt). The steps ran from 0.77 LSB at code 0 to 1.42 LSB from code 15 to B, a DNL of 0.42 LSB from the cell alone.

Units at L=0.5 brought the deck to 0.25 LSB, but a step pattern on the code bits and a wrap step of 1.25 LSB remained. At L=1 the steps bowed smoothly from 1.06 to 0.86 LSB with a wrap step of 1.31 LSB (0.32 LSB), so L=1 was not kept. The rest came from the code levels. Each drives up to 32 unit gates whose sources jump as the pairs switch, and the minimum inverters let the levels bounce with that charge, which moves the units' shares against the always-on units tied to vdd. An ideal 1 pF on each level gave 0.14 LSB, and so did 200 fF of MIM to vdd, which is now in the cell.
