# Parameter sets of the sampled loop model for the logic bench, one a corner.
#
# Each set is typed from the model bench's run at the corner and its own temperature (trips,
# search reserve, pump currents, reset time, filter capacitance and the leakage from the held
# droop), the lock sampler bench at the corner (window) and the line bench at the corner
# (bands), all on the schematic. The runs are named in each set's source lines.
#
# The bands come from the line bench and not from the model bench, because the model bench's
# readings in bands 2 and 3 (and at ss in band 0 at the fast end) were rejected as unsettled,
# the line there wandering by 10 to 150 ps from cycle to cycle, so its curves don't reach both
# trips in every band. Each band is a straight line through the line bench's delays at the low
# trip plus 20 mV and the high trip less 20 mV, each read at a period of twice the delay, so a
# band crosses T/2 at the vctl where it locks at that reference. The model holds the delay at
# the end values outside these points. The search reserve is the mean of the measured gaps
# between the search trips and the outer trips, and the pump current of a code is the mean of
# its up and down currents.

[tt]
source = [
  "trips, reserve, pump, reset, filter, leakage: signoff sim signoff/kaytap.toml model --corner tt -j 1 (schematic, 27 C), Sampled loop model, Results",
  "bands: signoff sim signoff/kaytap.toml line --corner tt (schematic, the line with the 2 Iu replica floor), Delay line, Results",
  "window 84 ps: signoff sim signoff/kaytap.toml sampler --corner tt (schematic), Lock sampler",
]
temperature_c = 27.0
vdd = 1.8
trip_low_v = 0.656
trip_high_v = 1.049
search_reserve_v = 0.039
reset_ps = 119.1
leakage_na = -0.0004
window_ps = 84.0
capacitance_pf = 4.166
pump_ua = [104.39, 156.68, 208.96, 260.54]
band_vctl_v = [0.675, 1.025]
band_delay_ps = [[774.7, 469.8], [1084.9, 616.1], [1597.0, 866.4], [2225.6, 1229.0]]

[ss]
source = [
  "trips, reserve, pump, reset, filter, leakage: signoff sim signoff/kaytap.toml model --corner ss -j 1 (schematic, 1.71 V, 105 C), Sampled loop model, Results",
  "bands: signoff sim signoff/kaytap.toml line --corner ss (schematic, the line with the 2 Iu replica floor), Delay line, Results",
  "window 112 ps: signoff sim signoff/kaytap.toml sampler --corner ss (schematic), Lock sampler",
]
temperature_c = 105.0
vdd = 1.71
trip_low_v = 0.620
trip_high_v = 0.995
search_reserve_v = 0.037
reset_ps = 131.3
leakage_na = 0.0139
window_ps = 112.0
capacitance_pf = 4.676
pump_ua = [103.85, 155.76, 207.19, 258.56]
band_vctl_v = [0.645, 0.975]
band_delay_ps = [[936.9, 580.0], [1286.1, 779.8], [1851.6, 1092.4], [2578.1, 1521.3]]

[ff]
source = [
  "trips, reserve, pump, reset, filter, leakage: signoff sim signoff/kaytap.toml model --corner ff -j 1 (schematic, 1.89 V, -40 C), Sampled loop model, Results",
  "bands: signoff sim signoff/kaytap.toml line --corner ff (schematic, the line with the 2 Iu replica floor), Delay line, Results",
  "window 66 ps: signoff sim signoff/kaytap.toml sampler --corner ff (schematic), Lock sampler",
]
temperature_c = -40.0
vdd = 1.89
trip_low_v = 0.690
trip_high_v = 1.102
search_reserve_v = 0.041
reset_ps = 92.6
leakage_na = -0.0005
window_ps = 65.6
capacitance_pf = 3.663
pump_ua = [104.08, 156.41, 207.82, 259.84]
band_vctl_v = [0.715, 1.075]
band_delay_ps = [[734.1, 401.9], [1003.4, 516.2], [1401.9, 732.8], [1859.7, 1045.8]]
