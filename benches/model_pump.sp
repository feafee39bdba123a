* kaytap pump currents, filter capacitance and monitor trips, for the sampled model
* model_point.sp sets lock_vctl, the line's 622 MHz point at this corner, and
* model_monitor.sp holds the monitor instances, written from the netlist's own ports;
* kaytap.modelbench writes both.
.include $ROOT/benches/drivers.sp
.include model_point.sp
.include model_monitor.sp

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* logic levels
vlow low_level 0 0
vhigh high_level 0 {vdd}
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level

* steady steering: idle, up for 100 ns, then down for 100 ns
vupin up_level 0 pwl(0 0 60n 0 60.05n {vdd} 160n {vdd} 160.05n 0)
vdnin dn_level 0 pwl(0 0 160n 0 160.05n {vdd} 260n {vdd} 260.05n 0)
xup up_level up vddb 0 bench_level
xupb up_level upb vddb 0 bench_inv
xdn dn_level dn vddb 0 bench_level
xdnb dn_level dnb vddb 0 bench_inv

* one pump a code, each on its own bias core, vctl held at the lock point
xbias0 vdd 0 pb0 bias_core
xbias1 vdd 0 pb1 bias_core
xbias2 vdd 0 pb2 bias_core
xbias3 vdd 0 pb3 bias_core
xpump0 vdd 0 pb0 up upb dn dnb logic_low logic_low logic_low held0 charge_pump
xpump1 vdd 0 pb1 up upb dn dnb logic_low logic_low logic_high held1 charge_pump
xpump2 vdd 0 pb2 up upb dn dnb logic_low logic_high logic_low held2 charge_pump
xpump3 vdd 0 pb3 up upb dn dnb logic_low logic_high logic_high held3 charge_pump
vheld0 held0 0 {lock_vctl}
vheld1 held1 0 {lock_vctl}
vheld2 held2 0 {lock_vctl}
vheld3 held3 0 {lock_vctl}

* filter capacitance: a 2 ns up pulse of the nominal pump into the filter, through an ammeter
vcapin cap_level 0 pwl(0 0 40n 0 40.05n {vdd} 42.05n {vdd} 42.1n 0)
xcup cap_level cup vddb 0 bench_level
xcupb cap_level cupb vddb 0 bench_inv
xbias5 vdd 0 pb5 bias_core
xpump5 vdd 0 pb5 cup cupb logic_low logic_high logic_low logic_low logic_high pumped charge_pump
vammeter pumped filtered 0
xfilter vdd 0 filtered logic_low loop_filter
cw_filtered filtered 0 10f
.ic v(filtered)={lock_vctl-0.04}

.csparam vdd_level={vdd}

.control
set num_threads=1
option method=trap
option klu
let half = vdd_level/2

tran 50p 270n 0 200p
meas tran up0 avg i(vheld0) from=120n to=160n
meas tran up1 avg i(vheld1) from=120n to=160n
meas tran up2 avg i(vheld2) from=120n to=160n
meas tran up3 avg i(vheld3) from=120n to=160n
meas tran dn0 avg i(vheld0) from=220n to=260n
meas tran dn1 avg i(vheld1) from=220n to=260n
meas tran dn2 avg i(vheld2) from=220n to=260n
meas tran dn3 avg i(vheld3) from=220n to=260n

* monitor trips: vctl ramps up and back down, and the mean of the two crossings
* takes out the comparators' delay
meas tran high_outer_up find v(monitor_vctl) when v(high_outer)=$&half rise=1
meas tran high_outer_down find v(monitor_vctl) when v(high_outer)=$&half fall=1
meas tran low_outer_up find v(monitor_vctl) when v(low_outer)=$&half fall=1
meas tran low_outer_down find v(monitor_vctl) when v(low_outer)=$&half rise=1
meas tran high_search_up find v(monitor_vctl) when v(high_search)=$&half rise=1
meas tran high_search_down find v(monitor_vctl) when v(high_search)=$&half fall=1
meas tran low_search_up find v(monitor_vctl) when v(low_search)=$&half fall=1
meas tran low_search_down find v(monitor_vctl) when v(low_search)=$&half rise=1
let trip_high_outer = (high_outer_up + high_outer_down)/2
let trip_low_outer = (low_outer_up + low_outer_down)/2
let trip_high_search = (high_search_up + high_search_down)/2
let trip_low_search = (low_search_up + low_search_down)/2

meas tran charge integ i(vammeter) from=38n to=60n
meas tran before find v(filtered) at=38n
meas tran after find v(filtered) at=60n

let pump_up_ua_0 = up0*1e6
let pump_up_ua_1 = up1*1e6
let pump_up_ua_2 = up2*1e6
let pump_up_ua_3 = up3*1e6
let pump_dn_ua_0 = -dn0*1e6
let pump_dn_ua_1 = -dn1*1e6
let pump_dn_ua_2 = -dn2*1e6
let pump_dn_ua_3 = -dn3*1e6
let filter_pf = charge/(after - before)*1e12
let filter_step_mv = (after - before)*1e3
print trip_high_outer trip_low_outer trip_high_search trip_low_search
print pump_up_ua_0 pump_up_ua_1 pump_up_ua_2 pump_up_ua_3 pump_dn_ua_0 pump_dn_ua_1 pump_dn_ua_2 pump_dn_ua_3
print filter_pf filter_step_mv
.endc
