PFD, charge pump and loop filter: pump currents, reset pulse, hold leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp

.param vdd=1.8
* vctl window, V_LO and V_HI of the vctl monitor
.param vlo={0.37*vdd} vhi={0.58*vdd}
.param per=1.608n edge=40p

* bench inverter, drives logic and clock inputs
.subckt binv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends binv

* unit bias in place of the bias core, one per pump
.subckt bbias pb vdd
xp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ib pb 0 10u
.ends bbias

vdd vdd 0 {vdd}
vss vss 0 0

* static logic levels, nominal code 01
vhi_l lhi 0 {vdd}
vlo_l llo 0 0
xc0 llo pump0 vdd vss binv
xc1 lhi pump1 vdd vss binv
xc2 lhi hold vdd vss binv
xc3 lhi preset vdd vss binv
xc4 llo holdon vdd vss binv
xc5 lhi lowsig vdd vss binv
xc6 llo highsig vdd vss binv

* pump currents: up only, then down only, at vlo and then at vhi
* Each state lasts 100 ns and only its last 40 ns are averaged, because the
* dummy follower cannot carry a whole pump current for long and its bias
* takes a few tens of ns to recover after each change.
vup upin 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 350n {vdd} 350.05n 0 450n 0 450.05n {vdd})
vdn dnin 0 pwl(0 {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 450n {vdd} 450.05n 0 550n 0 550.05n {vdd})
xu1 upin up1 vdd vss binv
xu2 up1 upb1 vdd vss binv
xd1 dnin dn1 vdd vss binv
xd2 dn1 dnb1 vdd vss binv
xb1 pb1 vdd bbias
xcp1 vdd vss pb1 up1 upb1 dn1 dnb1 hold pump1 pump0 vctl1 charge_pump
xlf1 vdd vss vctl1 preset loop_filter
vctl1 vctl1 0 pwl(0 {vlo} 300n {vlo} 310n {vhi})

* reset pulse: coincident edges through real clock drivers
vref refs 0 pulse(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
vfb fbs 0 pulse(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
rref refs refa 50
rfb fbs fba 50
xr1 refa refb vdd vss binv
xr2 refb ref_c vdd vss binv
xf1 fba fbb vdd vss binv
xf2 fbb fb_c vdd vss binv
ven enin 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xe1 enin pfd_en vdd vss binv
xpfd vdd vss ref_c fb_c pfd_en up upb dn dnb pfd
xb2 pb2 vdd bbias
xcp2 vdd vss pb2 up upb dn dnb hold pump1 pump0 vctl2 charge_pump
vctl2 vctl2 0 {(vlo+vhi)/2}

* hold leakage at vhi, pump and filter, PFD outputs low
xb3 pb3 vdd bbias
xcp3 vdd vss pb3 lowsig highsig lowsig highsig holdon pump1 pump0 vctl3 charge_pump
xlf3 vdd vss vctl3 preset loop_filter
vctl3 vctl3 0 {vhi}

.options method=trap
.control
set num_threads=1
tran 20p 560n

meas tran iup_lo avg i(vctl1) from=160n to=200n
meas tran idn_lo avg i(vctl1) from=260n to=300n
meas tran iup_hi avg i(vctl1) from=410n to=450n
meas tran idn_hi avg i(vctl1) from=510n to=550n
meas tran ioff_lo avg i(vctl1) from=60n to=100n
meas tran ileak avg i(vctl3) from=100n to=560n

meas tran tur when v(up)=0.9 rise=20
meas tran tdr when v(dn)=0.9 rise=20
meas tran tuf when v(up)=0.9 fall=20
meas tran tdf when v(dn)=0.9 fall=20

let i_up_lo_ua = iup_lo*1e6
let i_dn_lo_ua = -idn_lo*1e6
let i_up_hi_ua = iup_hi*1e6
let i_dn_hi_ua = -idn_hi*1e6
let i_off_lo_ua = ioff_lo*1e6
let mis_lo = 200*abs(i_up_lo_ua-i_dn_lo_ua)/(i_up_lo_ua+i_dn_lo_ua)
let mis_hi = 200*abs(i_up_hi_ua-i_dn_hi_ua)/(i_up_hi_ua+i_dn_hi_ua)
let pump_mismatch_pct = max(mis_lo, mis_hi)
let reset_ps = (min(tuf, tdf) - max(tur, tdr))*1e12
let hold_leak_out_na = ileak*1e9
let hold_leak_na = abs(hold_leak_out_na)
print i_up_lo_ua i_dn_lo_ua i_up_hi_ua i_dn_hi_ua i_off_lo_ua pump_mismatch_pct reset_ps hold_leak_na hold_leak_out_na
.endc
.end
