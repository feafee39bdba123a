# Parameter sets of the sampled loop model for the logic bench, one a corner.
# Written by python3 -m kaytap.logicsets from runs model-rec5-tt, model-rec5-ss, model-rec5-ff, rs1-line-tt, rs1-line-ss, rs1-line-ff, model-sampler-tt, model-sampler-ss, model-sampler-ff and the line's drift;
# write it again rather than edit it.
#
# Each band is the model run's readings at their read period, scaled and given a period slope
# so that it passes through the line bench's window ends, each at a period of twice its delay.
# The checks compare the set with the line bench's 622 MHz point and the model run's bandwidth.
# The dcc's step and time constant are the model's typical figures, and the low search
# trip is from the monitor runs that the records file names.

[tt]
source = [
  "model: run model-rec5-tt, signoff sim CONFIG model_rec --corner tt --at temp=27 -j 1 (schematic, 1.8 V, 27 C)",
  "bands fitted through: run rs1-line-tt, signoff sim signoff/kaytap.toml line --corner tt -j 1 (schematic, line of commit 1fc0d18)",
  "window: run model-sampler-tt, signoff sim signoff/kaytap.toml sampler --corner tt -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.081, scale 1.009",
  "band 1 read at 622 MHz: period slope 0.193, scale 1.069",
  "band 2 read at 320 MHz: period slope 0.104, scale 0.999",
  "band 3 read at 240 MHz: period slope 0.101, scale 1.008",
  "band 1 at the line bench's 622 MHz point 0.844 V: 847.5 ps against 803.9 ps, K_DL -0.92 ns/V against -1.03 ns/V",
  "bandwidth at 622 MHz 4.98 MHz, model run 5.08 MHz",
]
temperature_c = 27.0
vdd = 1.8
trip_low_v = 0.6562
trip_high_v = 1.0488
search_low_v = 0.7443
search_high_v = 1.0097
pump_up_ua = [104.03, 156.10, 207.33, 259.11]
pump_dn_ua = [104.04, 156.20, 207.69, 259.85]
pump_gain_ua = 216.10
reset_ps = 112.04
filter_pf = 4.1590
line_tau_ns = 5.589
droop_mv = 0.0872
window_ps = 84.0
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band0_delay_ps = [780.611, 772.026, 752.838, 650.233, 464.069]
band0_period_ps = 1607.717
band0_period_slope = 0.080625
band1_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band1_delay_ps = [970.243, 962.924, 945.271, 837.328, 619.442]
band1_period_ps = 1607.717
band1_period_slope = 0.193359
band2_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band2_delay_ps = [1577.014, 1561.399, 1525.103, 1313.952, 870.270]
band2_period_ps = 3125.000
band2_period_slope = 0.104221
band3_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band3_delay_ps = [2178.444, 2157.937, 2110.534, 1825.701, 1190.533]
band3_period_ps = 4166.667
band3_period_slope = 0.100612

[ss]
source = [
  "model: run model-rec5-ss, signoff sim CONFIG model_rec --corner ss --at temp=105 -j 1 (schematic, 1.71 V, 105 C)",
  "bands fitted through: run rs1-line-ss, signoff sim signoff/kaytap.toml line --corner ss -j 1 (schematic, line of commit 1fc0d18)",
  "window: run model-sampler-ss, signoff sim signoff/kaytap.toml sampler --corner ss -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.096, scale 1.043",
  "band 1 read at 622 MHz: period slope 0.180, scale 1.062",
  "band 2 read at 320 MHz: period slope 0.101, scale 1.043",
  "band 3 read at 240 MHz: period slope 0.106, scale 1.047",
  "band 0 at the line bench's 622 MHz point 0.768 V: 817.7 ps against 803.9 ps, K_DL -0.93 ns/V against -0.93 ns/V",
  "bandwidth at 622 MHz 4.26 MHz, model run 3.92 MHz",
]
temperature_c = 105.0
vdd = 1.71
trip_low_v = 0.6201
trip_high_v = 0.9952
search_low_v = 0.7043
search_high_v = 0.9582
pump_up_ua = [103.58, 155.16, 205.93, 257.09]
pump_dn_ua = [103.76, 155.90, 207.82, 260.31]
pump_gain_ua = 215.87
reset_ps = 142.11
filter_pf = 4.6748
line_tau_ns = 7.233
droop_mv = -2.9499
window_ps = 112.0
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band0_delay_ps = [919.604, 905.330, 880.048, 776.498, 559.079]
band0_period_ps = 1607.717
band0_period_slope = 0.096171
band1_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band1_delay_ps = [1114.179, 1101.146, 1077.768, 966.358, 715.272]
band1_period_ps = 1607.717
band1_period_slope = 0.180195
band2_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band2_delay_ps = [1792.967, 1769.788, 1727.736, 1530.616, 1047.371]
band2_period_ps = 3125.000
band2_period_slope = 0.100544
band3_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band3_delay_ps = [2469.236, 2441.067, 2388.874, 2134.560, 1430.231]
band3_period_ps = 4166.667
band3_period_slope = 0.106470

[ff]
source = [
  "model: run model-rec5-ff, signoff sim CONFIG model_rec --corner ff --at temp=-40 -j 1 (schematic, 1.89 V, -40 C)",
  "bands fitted through: run rs1-line-ff, signoff sim signoff/kaytap.toml line --corner ff -j 1 (schematic, line of commit 1fc0d18)",
  "window: run model-sampler-ff, signoff sim signoff/kaytap.toml sampler --corner ff -j 1 (schematic)",
  "drift: line_temp at -40, 27 and 105 C (schematic, tt)",
]
checks = [
  "band 0 read at 622 MHz: period slope 0.101, scale 0.947",
  "band 1 read at 622 MHz: period slope 0.200, scale 1.030",
  "band 2 read at 320 MHz: period slope 0.121, scale 0.966",
  "band 3 read at 240 MHz: period slope 0.097, scale 0.982",
  "band 1 at the line bench's 622 MHz point 0.856 V: 809.3 ps against 803.9 ps, K_DL -1.04 ns/V against -1.20 ns/V",
  "bandwidth at 622 MHz 5.96 MHz, model run 6.10 MHz",
]
temperature_c = -40.0
vdd = 1.89
trip_low_v = 0.6906
trip_high_v = 1.1019
search_low_v = 0.7835
search_high_v = 1.0607
pump_up_ua = [103.66, 155.76, 206.84, 258.70]
pump_dn_ua = [103.64, 155.74, 206.91, 258.95]
pump_gain_ua = 212.41
reset_ps = 85.18
filter_pf = 3.6751
line_tau_ns = 5.032
droop_mv = 0.1466
window_ps = 65.5
drift_c = [-40.0, 27.0, 105.0]
drift_ps = [806.4, 804.6, 817.8]
band0_vctl_v = [0.6804, 0.7276, 0.7749, 0.8977, 1.1340]
band0_delay_ps = [739.245, 733.972, 717.631, 598.562, 423.742]
band0_period_ps = 1607.717
band0_period_slope = 0.101208
band1_vctl_v = [0.6804, 0.7276, 0.7749, 0.8977, 1.1340]
band1_delay_ps = [910.620, 905.985, 893.747, 765.931, 560.505]
band1_period_ps = 1607.717
band1_period_slope = 0.199770
band2_vctl_v = [0.6804, 0.7277, 0.7749, 0.8977, 1.1340]
band2_delay_ps = [1422.726, 1413.494, 1384.908, 1154.129, 807.742]
band2_period_ps = 3125.000
band2_period_slope = 0.121376
band3_vctl_v = [0.6804, 0.7277, 0.7749, 0.8977, 1.1340]
band3_delay_ps = [1885.676, 1873.528, 1836.211, 1535.859, 1067.766]
band3_period_ps = 4166.667
band3_period_slope = 0.097119
