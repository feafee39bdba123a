# Interpolator tails out of saturation at the tap common mode

The first interpolator took the taps straight onto its input gates. With line-like taps at a common mode of about 0.8 V the shared source of each input pair sat at 30 mV, so the tails were deep in triode and the output swing fell to 0.17 V. The line's own common mode is set by its diode loads and cannot be raised for our sake. The inputs are now coupled through 72 fF MIM capacitors onto a gate bias of about 0.65 vdd from a res_high_po divider, which puts the tail node near 0.3 V. The coupling adds about 3% of attenuation and no DC load on the taps.
