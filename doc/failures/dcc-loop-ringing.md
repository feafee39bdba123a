# dcc: loop rang with a 70 ns filter

With 90 kohm and 0.8 pF on each side the filter pole (about 14 Mrad/s) sat close to the loop crossover (about 8 Mrad/s, from 93 uS, 5 pF and a buffer slope near 800 ps/V), and trim and the filtered difference overshot through several hundred ns. The filter capacitor is now 0.2 pF (18 ns), which puts the pole well clear of the crossover at the cost of about 10 mV of ripple on each filtered side.
