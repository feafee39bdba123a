# Recorded figures that kaytap.logicsets writes the logic bench's parameter sets from, one table a run,
# each figure as its run printed it (schematic). The model and line runs are on the line of commit
# 1fc0d18 (band 0's top at 8.7 Iu, W=64 tails), before commit 1deaaa5 made the line one cell, put the
# replica on its own supply pin and dropped vbn's 30 fF wire estimate. The line_temp runs are on the
# line before commit 1fc0d18. The generator fits the model runs' band readings through the line
# bench's window ends.
#
# model: trips, pump, filter, bias lag, held droop and band readings of a record run of bench model at
#   the corner's own temperature, every band read at the fixed levels 0.60, 0.475, 0.41, 0.385 and
#   0.36 vdd in a run of its own (model_curves.txt of the run), Sampled loop model, Record runs.
#   CONFIG is a scratch configuration that includes signoff/kaytap.toml and adds bench model_rec,
#   bench model's entry with the command python3 -m kaytap.modelbench --bands 0,1,2,3
# line: bench line, window ends each read at a period of twice the delay, and the 622 MHz point,
#   Delay line, Results
# sampler: t_w of bench sampler, Lock sampler
# search_low_v: the monitor's low search trip was moved 47 to 52 mV up after the record runs, so
#   it comes from the model bench's monitor deck (model_pump.sp of the record run's corner, on the
#   present monitor), runs trip-mon-tt, trip-mon-ss and trip-mon-ff; the outer trips and the high
#   search trip came out within 0.1 mV of the record runs'
# temperature: bench line_temp at tt, band 1 at vctl 0.8645 V (the 622 MHz point of that line) and
#   1.608 ns, Delay line, Temperature; the model scales every corner's delays by its drift

[temperature]
run = "line_temp at -40, 27 and 105 C"
command = "signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=T -j 1"
temperature_c = [-40.0, 27.0, 105.0]
delay_ps = [806.4, 804.6, 817.8]

[tt.model]
run = "model-rec5-tt"
command = "signoff sim CONFIG model_rec --corner tt --at temp=27 -j 1"
corner = "tt"
vdd = 1.8
temperature_c = 27.0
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
bandwidth_mhz = 5.08
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band0_delay_ps = [773.80, 765.29, 746.27, 644.56, 460.02]
band1_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band1_delay_ps = [908.01, 901.16, 884.64, 783.62, 579.71]
band2_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band2_delay_ps = [1578.50, 1562.87, 1526.54, 1315.19, 871.09]
band3_vctl_v = [0.6480, 0.6930, 0.7380, 0.8550, 1.0800]
band3_delay_ps = [2161.75, 2141.40, 2094.36, 1811.71, 1181.41]

[tt.line]
run = "rs1-line-tt"
command = "signoff sim signoff/kaytap.toml line --corner tt -j 1"
vctl_low_trip_v = 0.655
vctl_high_trip_v = 1.045
band_min_ps = [453, 590, 825, 1160]
band_max_ps = [770, 1068, 1569, 2187]
band_622 = 1
vctl_622_v = 0.844
k_dl_ns_per_v = -1.03

[tt.sampler]
run = "model-sampler-tt"
command = "signoff sim signoff/kaytap.toml sampler --corner tt -j 1"
t_w_ps = 84.0

[ss.model]
run = "model-rec5-ss"
command = "signoff sim CONFIG model_rec --corner ss --at temp=105 -j 1"
corner = "ss"
vdd = 1.71
temperature_c = 105.0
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
bandwidth_mhz = 3.92
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band0_delay_ps = [881.33, 867.65, 843.42, 744.18, 535.81]
band1_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band1_delay_ps = [1048.97, 1036.70, 1014.69, 909.80, 673.41]
band2_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band2_delay_ps = [1719.56, 1697.33, 1657.00, 1467.95, 1004.49]
band3_vctl_v = [0.6156, 0.6583, 0.7011, 0.8122, 1.0260]
band3_delay_ps = [2357.93, 2331.03, 2281.19, 2038.34, 1365.76]

[ss.line]
run = "rs1-line-ss"
command = "signoff sim signoff/kaytap.toml line --corner ss -j 1"
vctl_low_trip_v = 0.625
vctl_high_trip_v = 0.995
band_min_ps = [565, 759, 1062, 1467]
band_max_ps = [935, 1275, 1831, 2549]
band_622 = 0
vctl_622_v = 0.768
k_dl_ns_per_v = -0.93

[ss.sampler]
run = "model-sampler-ss"
command = "signoff sim signoff/kaytap.toml sampler --corner ss -j 1"
t_w_ps = 112.0

[ff.model]
run = "model-rec5-ff"
command = "signoff sim CONFIG model_rec --corner ff --at temp=-40 -j 1"
corner = "ff"
vdd = 1.89
temperature_c = -40.0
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
bandwidth_mhz = 6.10
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6804, 0.7276, 0.7749, 0.8977, 1.1340]
band0_delay_ps = [780.85, 775.28, 758.02, 632.25, 447.59]
band1_vctl_v = [0.6804, 0.7276, 0.7749, 0.8977, 1.1340]
band1_delay_ps = [884.00, 879.50, 867.62, 743.54, 544.12]
band2_vctl_v = [0.6804, 0.7277, 0.7749, 0.8977, 1.1340]
band2_delay_ps = [1473.22, 1463.66, 1434.06, 1195.09, 836.41]
band3_vctl_v = [0.6804, 0.7277, 0.7749, 0.8977, 1.1340]
band3_delay_ps = [1920.19, 1907.82, 1869.82, 1563.97, 1087.31]

[ff.line]
run = "rs1-line-ff"
command = "signoff sim signoff/kaytap.toml line --corner ff -j 1"
vctl_low_trip_v = 0.695
vctl_high_trip_v = 1.095
band_min_ps = [382, 484, 680, 968]
band_max_ps = [718, 976, 1369, 1827]
band_622 = 1
vctl_622_v = 0.856
k_dl_ns_per_v = -1.20

[ff.sampler]
run = "model-sampler-ff"
command = "signoff sim signoff/kaytap.toml sampler --corner ff -j 1"
t_w_ps = 65.5
