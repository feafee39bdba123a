* kaytap pump gain and PFD reset time, for the sampled model
* The nominal pump behind the PFD, with fb_c gain_skew after and before ref_c on the 16 clocks of
* model_clocks.sp, each PFD input driven as the converters drive it. The charge a cycle grows
* faster with the skew than the DC current gives, because the switching edges move charge too,
* so the model takes this slope as its pump gain. model_point.sp sets lock_vctl and
* model_clocks.sp the clocks and the charge window; kaytap.modelbench writes both.
.include $ROOT/benches/drivers.sp
.include model_point.sp
.include model_clocks.sp

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* logic levels
vlow low_level 0 0
vhigh high_level 0 {vdd}
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level

* fb_c late
xlatein ref_source fb_late_source late_ref late_fb vddb 0 bench_pfd_inputs
xlatepfd vdd 0 late_ref late_fb logic_high lup lupb ldn ldnb pfd
xlatebias vdd 0 pb_late bias_core
xlatepump vdd 0 pb_late lup lupb ldn ldnb logic_low logic_low logic_high late_held charge_pump
vlateheld late_held 0 {lock_vctl}
cw_lup lup 0 3f
cw_lupb lupb 0 3f
cw_ldn ldn 0 3f
cw_ldnb ldnb 0 3f

* fb_c early
xearlyin ref_source fb_early_source early_ref early_fb vddb 0 bench_pfd_inputs
xearlypfd vdd 0 early_ref early_fb logic_high eup eupb edn ednb pfd
xearlybias vdd 0 pb_early bias_core
xearlypump vdd 0 pb_early eup eupb edn ednb logic_low logic_low logic_high early_held charge_pump
vearlyheld early_held 0 {lock_vctl}
cw_eup eup 0 3f
cw_eupb eupb 0 3f
cw_edn edn 0 3f
cw_ednb ednb 0 3f

.control
set num_threads=1
option method=trap
option klu

* 5 ps steps give the gain within 0.5% of 2 ps steps at tt and ss; the pump deck's 200 ps
* steps read 6% more at ss
let stop = gain_to + 100e-12
tran 1p $&stop 0 5p
meas tran late_charge integ i(vlateheld) from=$&gain_from to=$&gain_to
meas tran early_charge integ i(vearlyheld) from=$&gain_from to=$&gain_to
let pump_gain_ua = (late_charge - early_charge)/(2*gain_skew*gain_cycles)*1e6

* reset: both outputs high, after the later of the two edges
let half = v(vdd)[0]/2
meas tran up_rise when v(lup)=$&half rise=8
meas tran dn_rise when v(ldn)=$&half rise=8
meas tran up_fall when v(lup)=$&half fall=8
meas tran dn_fall when v(ldn)=$&half fall=8
let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12
print pump_gain_ua reset_ps
.endc
