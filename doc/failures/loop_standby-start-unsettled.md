# standby-exit deck: the ff start came from a loop run that had not come to rest

The standby-exit runs start from the corner's lock vctl at 105 C less the held droop. The first start points took the lock vctl from the loop bench at 105 C as it stands, the mean vctl of the last 20 of its 128 cycles at ff (run lock105-ff, 0.99674 V). At ff and 105 C the loop locks in band 2, whose approach is slow, and in that window vctl still fell by 1.34 mV. A trial exit from that start (run relock-trial-ff-0p45, before the standby gating) came out of the exit wait at -30.7 ps and came to rest at -19.0 ps with vctl at 0.9895 V, 7 mV below the assumed lock point. Its relock of 135.1 ns was therefore mostly the loop finishing its own acquisition, not a property of the exit. At ss the same reading was 3.4 mV low (0.77646 V against 0.77985 V), and at tt it agreed within 0.1 mV.

Fix: the lock vctl now comes from loop runs of 218 cycles at 105 C from the same start points (runs lock105long-tt, -ss and -ff), whose vctl moves by 0.04 to 0.05 mV over the last 20 cycles. They rest at 0.85506, 0.77985 and 0.98986 V. From those starts the ff exit at 0.10 T, still before the standby gating, left the exit wait 4.3 ps from its rest (run relock-pre-ff-0p10).
