# Larger output capacitors made the wrap step worse

To make the output a ramp over the whole tap spacing, the output MIM capacitors were raised from 50 to 200 fF (with L=0.5 steering units). On 0.58 V pp sine taps at tt the steps inside the code range became flatter (0.87 to 1.04 LSB), but code 15 moved 6.7 ps early against the weighted sum of the pure-tap waveforms and the wrap step grew to 1.44 LSB (DNL 0.44). The output swing also fell from 565 to 237 mV pp. The change was not kept.
