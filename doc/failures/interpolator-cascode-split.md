# Interpolator weights followed the output voltage

Every pair device splits its current between unit cascodes to the output and to the dump. With the units at L=0.15 the split followed the drain voltage, so on 0.58 V pp sine taps the output at code c was not the weighted sum of the two pure-tap outputs. Against the weighted sum of the code 0 and B waveforms, the crossing came 3.3 ps early at code 1, 16.5 ps early at code 8 and 7.6 ps early at code 15 (design deck at tt). The steps fell from 1.42 LSB at the wrap to 0.77 LSB at code 0, a DNL of 0.42 LSB from the cell alone. The units are now L=0.5, which brought the same deck to 0.25 LSB. At L=1 the binary pattern went away, but the steps bowed smoothly from 1.06 to 0.86 LSB with a wrap step of 1.31 LSB (0.32 LSB), so L=1 was not kept.
