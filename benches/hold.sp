* kaytap held loop filter: vctl droop over 1 ms of standby at the run's temperature
.include $ROOT/benches/drivers.sp

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* logic levels: hold on, line off, PFD outputs parked
vlow low_level 0 0
vhigh high_level 0 {vdd}
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level
xupb high_level upb vddb 0 bench_level
xdnb high_level dnb vddb 0 bench_level

* everything that touches vctl in the top level
xbias vdd 0 pb bias_core
xpump vdd 0 pb logic_low upb logic_low dnb logic_high logic_low logic_high vctl charge_pump
xfilter vdd 0 vctl logic_low loop_filter
xmonitor vdd 0 pb vctl monitor_high monitor_low vctl_monitor
xreplica vdd 0 pb vctl logic_low vbn replica_bias
cw_vctl vctl 0 10f
cw_vbn vbn 0 30f

* start at the middle of the vctl window
.param hold_start={0.48*vdd}
.ic v(vctl)={hold_start}

.control
set num_threads=1
option method=trap
tran 1u 1m
meas tran start find v(vctl) at=1u
meas tran stop find v(vctl) at=1m
let droop_mv = (stop - start)*1e3
* equivalent current of the drawn 4 pF, positive out of vctl
let leak_na = -droop_mv*1e-3*4e-12/1e-3*1e9
print droop_mv leak_na
.endc
