hold: droop of the held loop filter over 1 ms of standby
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include ../spice/vctl_monitor.sp
.include ../spice/delay_line.sp
.include drivers.sp

.param vdd=1.8
* lock point, about the middle of the vctl window
.param vstart=0.8
.csparam vstart={vstart}

* every device that sits on vctl in standby: the pump in hold, the filter
* with preset off, the monitor switched off and the replica's steering
* gate with line_en low, inside the drawn line
.subckt held vdd vss pb low high vctl
xpump vdd vss pb low high low high high low high vctl charge_pump
xfilter vdd vss vctl low loop_filter
xmonitor vdd vss pb vctl low low vctl_high vctl_low vctl_monitor
xline vdd vdd vss low low pb vctl low low low low low
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vbn delay_line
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

* monitor trips, outer and search pairs, from a swept input
xmon0 vdd 0 pb vmon low high high0 low0 vctl_monitor
xmon1 vdd 0 pb vmon high high high1 low1 vctl_monitor
xlh0 high0 lh0 vdd 0 bench_inv
xll0 low0 ll0 vdd 0 bench_inv
xlh1 high1 lh1 vdd 0 bench_inv
xll1 low1 ll1 vdd 0 bench_inv
* a slow ramp, so a comparator delay of 0.1 us moves a trip by under 0.1 mV
vmon vmon 0 pwl(0 0.5 1m 1.2)

.control
set num_threads=1
option method=trap

tran 1u 1m 0 1u

* trips
let half = v(vdd)[0]/2
meas tran thigh0 when v(high0)=half rise=1
meas tran tlow0 when v(low0)=half fall=1
meas tran thigh1 when v(high1)=half rise=1
meas tran tlow1 when v(low1)=half fall=1
meas tran monitor_high_trip_v find v(vmon) at=thigh0
meas tran monitor_low_trip_v find v(vmon) at=tlow0
meas tran search_high_trip_v find v(vmon) at=thigh1
meas tran search_low_trip_v find v(vmon) at=tlow1
print monitor_high_trip_v monitor_low_trip_v search_high_trip_v search_low_trip_v

* droop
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
