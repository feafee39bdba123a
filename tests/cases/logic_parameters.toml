# Parameter sets of the sampled loop model for the logic bench, one a corner.
#
# The model's own recorded runs (bench model) had printed no fitted parameters when these were
# typed in, so every value below comes from a recorded block bench or from a budget, named in
# its set's source lines. Replace a set by the model bench's fitted parameters of that corner
# when they are recorded, and name that run here.
#
# Each band is a straight line through two points, the line bench's delay at the low trip plus
# 20 mV and at the high trip less 20 mV (Line delay, Results), taken before the second dummy
# stage was added. The model holds the delay at the end values outside these points.
# The search trips are the outer trips moved inward by 35 mV, the middle of the 30 to 40 mV of
# the interface between the logic and the monitor. Pump currents are the charge pump's codes
# from its device ratios (code 01 measured at 151 uA), the filter is the 4 pF of the
# architecture's loop-gain budget, and the window is the lock sampler's t_w at tt.

[tt]
source = [
  "bands, trips: signoff sim signoff/kaytap.toml line --corner tt (schematic), Line delay, Results",
  "reset_ps 112: signoff sim signoff/kaytap.toml pump --corner tt (schematic), Charge pump",
  "window 84 ps: signoff sim signoff/kaytap.toml sampler --corner tt (schematic), Lock sampler",
  "leakage: 0.5 nA, the architecture's droop budget at 105 C (Budgets, droop and relock)",
]
temperature_c = 27.0
vdd = 1.8
trip_low_v = 0.662
trip_high_v = 1.042
search_reserve_v = 0.035
reset_ps = 112.0
leakage_na = 0.5
window_ps = 84.0
capacitance_pf = 4.0
pump_ua = [100.0, 150.0, 200.0, 250.0]
band_vctl_v = [0.682, 1.022]
band_delay_ps = [[757.0, 427.0], [1062.0, 589.0], [1431.0, 798.0], [1885.0, 1081.0]]

[ss]
source = [
  "bands, trips: signoff sim signoff/kaytap.toml line --corner ss (schematic, 1.71 V, 105 C), Line delay, Results",
  "reset_ps 138: signoff sim signoff/kaytap.toml pump --corner ss (schematic), Charge pump",
  "window 84 ps: the lock sampler's t_w at tt, as ss has not been run",
  "leakage: 0.5 nA, the architecture's droop budget at 105 C (Budgets, droop and relock)",
]
temperature_c = 105.0
vdd = 1.71
trip_low_v = 0.627
trip_high_v = 0.991
search_reserve_v = 0.035
reset_ps = 138.0
leakage_na = 0.5
window_ps = 84.0
capacitance_pf = 4.0
pump_ua = [100.0, 150.0, 200.0, 250.0]
band_vctl_v = [0.647, 0.971]
band_delay_ps = [[938.0, 540.0], [1338.0, 734.0], [1840.0, 999.0], [2447.0, 1366.0]]

[ff]
source = [
  "bands, trips: signoff sim signoff/kaytap.toml line --corner ff (schematic, 1.89 V, -40 C), Line delay, Results",
  "reset_ps 91: signoff sim signoff/kaytap.toml pump --corner ff (schematic), Charge pump",
  "window 84 ps: the lock sampler's t_w at tt, as ff has not been run",
  "leakage: 0.5 nA, the architecture's droop budget at 105 C (Budgets, droop and relock)",
]
temperature_c = -40.0
vdd = 1.89
trip_low_v = 0.693
trip_high_v = 1.095
search_reserve_v = 0.035
reset_ps = 91.0
leakage_na = 0.5
window_ps = 84.0
capacitance_pf = 4.0
pump_ua = [100.0, 150.0, 200.0, 250.0]
band_vctl_v = [0.713, 1.075]
band_delay_ps = [[614.0, 345.0], [836.0, 470.0], [1102.0, 632.0], [1432.0, 847.0]]
