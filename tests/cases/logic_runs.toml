# Recorded figures that kaytap.logicsets writes the logic bench's parameter sets from, one table a run,
# each figure as its run printed it (schematic). The model runs predate the line's re-size for band 0's
# top current and the pump's short standard pfet pairs; their band readings are fitted through the
# present line bench's figures by the generator.
#
# model: trips, pump, filter, bias lag, held droop and band readings of bench model at the corner's own
#   temperature with every band read at the fixed levels (0.60, 0.475, 0.41, 0.36 vdd; band 0 at tt
#   and ff at 0.60 and 0.36 vdd only), Sampled loop model, Results
# line: bench line on the present line, window ends each read at a period of twice the delay, and
#   the 622 MHz point, Delay line, Results
# sampler: t_w of bench sampler, Lock sampler
# temperature: bench line_temp at tt, band 1 at vctl 0.8645 V and 1.608 ns, Delay line, Temperature;
#   the model scales every corner's delays by its drift

[temperature]
run = "line_temp at -40, 27 and 105 C"
command = "signoff sim signoff/kaytap.toml line_temp --corner tt --at temp=T -j 1"
temperature_c = [-40.0, 27.0, 105.0]
delay_ps = [806.4, 804.6, 817.8]

[tt.model]
run = "model-rec3-tt"
command = "KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner tt --at temp=27 -j 1"
corner = "tt"
vdd = 1.8
temperature_c = 27.0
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
bandwidth_mhz = 4.68
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6480, 1.0800]
band0_delay_ps = [768.34, 518.56]
band1_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band1_delay_ps = [910.35, 893.60, 807.93, 639.63]
band2_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band2_delay_ps = [1585.14, 1546.84, 1362.12, 997.41]
band3_vctl_v = [0.6480, 0.7380, 0.8550, 1.0800]
band3_delay_ps = [2169.52, 2119.94, 1875.34, 1360.67]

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
run = "model-rec3-ss"
command = "KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner ss --at temp=105 -j 1"
corner = "ss"
vdd = 1.71
temperature_c = 105.0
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
bandwidth_mhz = 3.68
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band0_delay_ps = [883.35, 853.75, 767.23, 593.53]
band1_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band1_delay_ps = [1051.57, 1025.49, 934.84, 740.23]
band2_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band2_delay_ps = [1728.71, 1678.75, 1512.83, 1121.32]
band3_vctl_v = [0.6156, 0.7011, 0.8122, 1.0260]
band3_delay_ps = [2366.89, 2306.09, 2094.57, 1532.19]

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
run = "model-rec4-ff"
command = "KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner ff --at temp=-40 -j 1"
corner = "ff"
vdd = 1.89
temperature_c = -40.0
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
bandwidth_mhz = 5.95
band_frequency_mhz = [622, 622, 320, 240]
band0_vctl_v = [0.6804, 1.1340]
band0_delay_ps = [780.49, 499.95]
band1_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band1_delay_ps = [892.49, 876.27, 774.50, 603.93]
band2_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band2_delay_ps = [1480.31, 1454.41, 1249.46, 950.62]
band3_vctl_v = [0.6804, 0.7749, 0.8977, 1.1340]
band3_delay_ps = [1927.80, 1894.13, 1632.06, 1238.97]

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
