# dcc: switching the OTA on at hold release kicked trim

The first hold switched the OTA off (tail open, mirror gates to their rails) as well as opening its output switch. At release the fp-side mirror came up within a few ns while the fn side had to go through its second mirror, so the OTA sank current from trim for a moment, and tap 0's duty error jumped from +2.8 ps to +30 ps before the loop pulled it back within about 25 cycles (dcc bench at tt, recovery=1, standby of 150 cycles). The OTA now runs through hold, and only the output switch opens.
