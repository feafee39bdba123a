# Interpolator code curve bent into an S

With only the drain and buffer capacitance on its outputs (about 40 fF on 2.5 kohm), the interpolator output settled well within the 201 ps between the taps. The delay against code then followed an S, with steps of 16 ps in the middle of the range and 9 ps at the ends against a mean of 12.6 ps. Interpolation is linear only when the summed waveforms overlap for most of the spacing. A MIM capacitor on each output (to vdd, so the node follows the supply with its load resistor) slows the output enough to bring the four-code groups within 4% of the mean with sharp bench taps. The output time constant is now about 4 kohm times 95 fF.
