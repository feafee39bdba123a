buffer: output buffer alone, delay against input swing and common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_core.sp
.include ../spice/output_buffer.sp
.include drivers.sp

.param vdd=1.8
.param period=1.6077n

vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
xcore vdd 0 pb bias_core
vlen lenl 0 {vdd}
xlen lenl line_en vddb 0 bench_level

* The drive copies an interpolator output: edges into 4 kohm with about 95 fF,
* so the buffer sees the same slow crossing. Swing is the differential peak to
* peak at the source; the RC leaves about 70% of it at the buffer.
.subckt interp_like vdd p n cm=1.6 swing=0.5 period=1.6077n
vp sp 0 pulse({cm-swing/4} {cm+swing/4} 0.3n 150p 150p {period/2-150p} {period})
vn sn 0 pulse({cm+swing/4} {cm-swing/4} 0.3n 150p 150p {period/2-150p} {period})
rp sp p 4k
rn sn n 4k
cp p vdd 95f
cn n vdd 95f
.ends interp_like

* nominal, 24% less swing, common mode 0.1 V lower and higher
xdnom vdd nomp nomn interp_like cm={vdd-0.2} swing=0.5
xdsmall vdd smallp smalln interp_like cm={vdd-0.2} swing=0.38
xdlow vdd lowp lown interp_like cm={vdd-0.3} swing=0.5
xdhigh vdd highp highn interp_like cm={vdd-0.1} swing=0.5
xbnom vdd 0 pb line_en nomp nomn outnom output_buffer
xbsmall vdd 0 pb line_en smallp smalln outsmall output_buffer
xblow vdd 0 pb line_en lowp lown outlow output_buffer
xbhigh vdd 0 pb line_en highp highn outhigh output_buffer
xsnom outnom 0 bench_sampler
xssmall outsmall 0 bench_sampler
xslow outlow 0 bench_sampler
xshigh outhigh 0 bench_sampler

.control
set num_threads=1
option method=trap
tran 2p 8.3n
let half = v(vdd)[0]/2
let period = 1.6077e-9
let dnom = v(nomp) - v(nomn)
let dsmall = v(smallp) - v(smalln)
let dlow = v(lowp) - v(lown)
let dhigh = v(highp) - v(highn)

* third rising crossing, after the bias and the coupling have settled
meas tran cnom when dnom=0 rise=3
meas tran csmall when dsmall=0 rise=3
meas tran clow when dlow=0 rise=3
meas tran chigh when dhigh=0 rise=3
meas tran rnom when v(outnom)=$&half rise=1 td=cnom
meas tran fnom when v(outnom)=$&half fall=1 td=rnom
meas tran rnext when v(outnom)=$&half rise=1 td=fnom
meas tran rsmall when v(outsmall)=$&half rise=1 td=csmall
meas tran rlow when v(outlow)=$&half rise=1 td=clow
meas tran rhigh when v(outhigh)=$&half rise=1 td=chigh
meas tran swingnom pp dnom from=4n to=8n
meas tran current avg i(vsup) from=$&cnom to=$&rnext

let buffer_delay_ps = 1e12*(rnom - cnom)
let buffer_swing_skew_ps = 1e12*((rsmall - csmall) - (rnom - cnom))
let low_cm_skew_ps = 1e12*((rlow - clow) - (rnom - cnom))
let high_cm_skew_ps = 1e12*((rhigh - chigh) - (rnom - cnom))
let duty_error_pct = 100*((fnom - rnom)/(rnext - rnom) - 0.5)
let input_swing_mv = 1e3*swingnom
let supply_ua = -1e6*current
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_swing_skew_ps = $&buffer_swing_skew_ps"
echo "low_cm_skew_ps = $&low_cm_skew_ps"
echo "high_cm_skew_ps = $&high_cm_skew_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "input_swing_mv = $&input_swing_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
