hold: droop of the held loop filter over 1 ms of standby
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include ../spice/vctl_monitor.sp
.include ../spice/replica_bias.sp
.include drivers.sp

.param vdd=1.8
* lock point, about the middle of the vctl window
.param vstart=0.8
.csparam vstart={vstart}

* every device that sits on vctl in standby: the pump in hold, the filter
* with preset off, the monitor with search low and the replica's steering
* gate with line_en low
.subckt held vdd vss pb low high vctl
xpump vdd vss pb low high low high high low high vctl charge_pump
xfilter vdd vss vctl low loop_filter
xmonitor vdd vss pb vctl low vctl_high vctl_low vctl_monitor
xreplica vdd vss pb vctl low vbn replica_bias
cw_vctl vctl vss 10f
xloadhigh vctl_high load_high vdd vss bench_inv
xloadlow vctl_low load_low vdd vss bench_inv
.ends held

vdd vdd 0 {vdd}
xbias vdd 0 pb bias_core

* logic levels as the sequencer drives them in standby
vlow low_level 0 0
vhigh high_level 0 {vdd}
xlow low_level low vdd 0 bench_level
xhigh high_level high vdd 0 bench_level

* The floating copy droops from vstart. Its start is set by .ic and checked
* below, because a failed operating point would drop the .ic silently.
xfloat vdd 0 pb low high vfloat held
.ic v(vfloat)={vstart}

* The held copy gives the current at vstart directly, positive into vctl.
xheld vdd 0 pb low high vheld held
vheld vheld 0 {vstart}

.control
set num_threads=1
option method=trap
tran 1u 1m
meas tran vbegin find v(vfloat) at=0
meas tran vend find v(vfloat) at=1m
meas tran iheld avg i(vheld) from=0 to=1m
let vctl_start_v = vbegin
print vctl_start_v
if abs(vbegin - vstart) < 0.005
  let droop_mv = (vend - vbegin)*1e3
  let droop_abs_mv = abs(droop_mv)
  let leak_na = iheld*1e9
  print droop_mv droop_abs_mv leak_na
else
  echo hold start missed, vctl began at $&vbegin
end
.endc
.end
