# Charge pump null skew at slow-cold

At the ss, 1.71 V, -40 C crossing with res and cap high, the pump bench gave a null skew of -18.8 ps (row at most 3 ps) and a pump mismatch of 2.24 % (row at most 2 %), while tt, ss and ff met both rows.

The null was the pump's own part. Each steering driver was a clocked inverter, so the up switch turned off, and its twin too, on a pfet pull-up through two W = 8 pfets in series, while the down pair turned off on nfet pull-downs. At slow-cold the pfet edge slows far more than the nfet edge, and the up switch's gate pulse grew to 192 ps against 118 ps for the down switch. At tt the up switch's late turn-on cancelled that difference, and the cancellation did not hold at slow-cold. The mismatch was not static (0.014 % at the operating point). At slow-cold the PMOS threshold reaches 1.15 V and both PMOS input pairs were cut off, so the dummy follower could not hold the dummy node and it was still drifting when the bench averaged the current. The pump current also falls to 92 uA there, because the bias core's beta multiplier sets a current that goes as 1/(mu_p R^2). No device in the pump leaves saturation.

Fix: the up pair's gates are now pulled up by an nfet from the complementary PFD output, so every switch turns off on the start of an nfet edge. The down pair's heads and feet were widened so the down switch reaches its threshold (92 % of vdd at slow-cold) early in the pulse, and the PMOS input pairs of the follower and the matching OTA are pfet_01v8_lvt. Slow-cold now gives -1.86 ps and 0.06 %.

This moved the ff, 1.89 V, -40 C crossing with res and cap high from 2.58 ps to 4.27 ps, which misses the row. Its offset behaves like about 0.5 fC a cycle at the lowest pump current (84 uA) and is not yet split.
