# Parameter sets of the sampled loop model for the logic bench, one a corner.
# Written by python3 -m kaytap.logicsets from runs model-rec3-tt, model-rec3-ss, model-rec4-ff, rs1-line-tt, rs1-line-ss, rs1-line-ff, model-sampler-tt, model-sampler-ss, model-sampler-ff and the line's drift;
# write it again rather than edit it.
#
# Each band is the model run's readings at their read period, scaled and given a period slope
# so that it passes through the line bench's window ends, each at a period of twice its delay.
# The checks compare the set with the line bench's 622 MHz point and the model run's bandwidth.
# The dcc's step and time constant are the model's typical figures.

[tt]
source = [
  "model: run model-rec3-tt, KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner tt --at temp=27 -j 1 (schematic, 1.8 V, 27 C)",
  "bands fitted through: run rs1-line-tt, signoff sim signoff/kaytap.toml line --corner tt -j 1 (schematic, present line)",
  "window: run model-sampler-tt, signoff sim signoff/kaytap.toml sampler --corner tt -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.169, scale 1.038",
  "band 1 read at 622 MHz: period slope 0.258, scale 1.029",
  "band 2 read at 320 MHz: period slope 0.174, scale 0.996",
  "band 3 read at 240 MHz: period slope 0.175, scale 0.998",
  "band 1 at the line bench's 622 MHz point 0.844 V: 839.6 ps against 803.9 ps, K_DL -0.75 ns/V against -1.03 ns/V",
  "bandwidth at 622 MHz 3.99 MHz, model run 4.68 MHz",
]
temperature_c = 27.0
vdd = 1.8
trip_low_v = 0.6562
trip_high_v = 1.0488
search_low_v = 0.6950
search_high_v = 1.0097
pump_up_ua = [104.02, 156.10, 207.32, 259.09]
pump_dn_ua = [104.03, 156.19, 207.66, 259.77]
pump_gain_ua = 217.62
reset_ps = 112.04
filter_pf = 4.1592
line_tau_ns = 5.079
droop_mv = 0.0880
window_ps = 84.0
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6480, 1.0800]
band0_delay_ps = [797.626, 538.326]
band0_period_ps = 1607.717
band0_period_slope = 0.168641
band1_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band1_delay_ps = [936.711, 919.476, 831.325, 658.152]
band1_period_ps = 1607.717
band1_period_slope = 0.258308
band2_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band2_delay_ps = [1578.176, 1540.045, 1356.136, 993.028]
band2_period_ps = 3125.000
band2_period_slope = 0.174094
band3_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band3_delay_ps = [2165.501, 2116.012, 1871.866, 1358.149]
band3_period_ps = 4166.667
band3_period_slope = 0.175302

[ss]
source = [
  "model: run model-rec3-ss, KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner ss --at temp=105 -j 1 (schematic, 1.71 V, 105 C)",
  "bands fitted through: run rs1-line-ss, signoff sim signoff/kaytap.toml line --corner ss -j 1 (schematic, present line)",
  "window: run model-sampler-ss, signoff sim signoff/kaytap.toml sampler --corner ss -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.172, scale 1.019",
  "band 1 read at 622 MHz: period slope 0.254, scale 0.994",
  "band 2 read at 320 MHz: period slope 0.172, scale 1.016",
  "band 3 read at 240 MHz: period slope 0.181, scale 1.015",
  "band 0 at the line bench's 622 MHz point 0.768 V: 817.0 ps against 803.9 ps, K_DL -0.79 ns/V against -0.93 ns/V",
  "bandwidth at 622 MHz 3.65 MHz, model run 3.68 MHz",
]
temperature_c = 105.0
vdd = 1.71
trip_low_v = 0.6201
trip_high_v = 0.9952
search_low_v = 0.6570
search_high_v = 0.9582
pump_up_ua = [103.58, 155.17, 205.96, 257.12]
pump_dn_ua = [103.74, 155.82, 207.63, 259.92]
pump_gain_ua = 216.43
reset_ps = 142.11
filter_pf = 4.6532
line_tau_ns = 6.628
droop_mv = -2.9639
window_ps = 112.0
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band0_delay_ps = [900.279, 870.112, 781.934, 604.905]
band0_period_ps = 1607.717
band0_period_slope = 0.171929
band1_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band1_delay_ps = [1045.012, 1019.094, 929.010, 735.613]
band1_period_ps = 1607.717
band1_period_slope = 0.253533
band2_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band2_delay_ps = [1756.175, 1705.421, 1536.865, 1139.135]
band2_period_ps = 3125.000
band2_period_slope = 0.171838
band3_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band3_delay_ps = [2401.298, 2339.614, 2125.019, 1554.464]
band3_period_ps = 4166.667
band3_period_slope = 0.181366

[ff]
source = [
  "model: run model-rec4-ff, KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner ff --at temp=-40 -j 1 (schematic, 1.89 V, -40 C)",
  "bands fitted through: run rs1-line-ff, signoff sim signoff/kaytap.toml line --corner ff -j 1 (schematic, present line)",
  "window: run model-sampler-ff, signoff sim signoff/kaytap.toml sampler --corner ff -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.174, scale 0.985",
  "band 1 read at 622 MHz: period slope 0.256, scale 1.002",
  "band 2 read at 320 MHz: period slope 0.183, scale 0.979",
  "band 3 read at 240 MHz: period slope 0.164, scale 0.998",
  "band 1 at the line bench's 622 MHz point 0.856 V: 810.4 ps against 803.9 ps, K_DL -0.83 ns/V against -1.20 ns/V",
  "bandwidth at 622 MHz 4.79 MHz, model run 5.95 MHz",
]
temperature_c = -40.0
vdd = 1.89
trip_low_v = 0.6906
trip_high_v = 1.1019
search_low_v = 0.7314
search_high_v = 1.0607
pump_up_ua = [103.66, 155.75, 206.83, 258.69]
pump_dn_ua = [103.66, 155.77, 206.95, 258.99]
pump_gain_ua = 214.32
reset_ps = 85.18
filter_pf = 3.6755
line_tau_ns = 4.456
droop_mv = 0.1484
window_ps = 65.5
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6804, 1.1340]
band0_delay_ps = [768.891, 492.520]
band0_period_ps = 1607.717
band0_period_slope = 0.173598
band1_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band1_delay_ps = [893.925, 877.679, 775.745, 604.901]
band1_period_ps = 1607.717
band1_period_slope = 0.255672
band2_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band2_delay_ps = [1449.268, 1423.911, 1223.258, 930.685]
band2_period_ps = 3125.000
band2_period_slope = 0.183420
band3_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band3_delay_ps = [1923.438, 1889.844, 1628.367, 1236.166]
band3_period_ps = 4166.667
band3_period_slope = 0.164118
