PFD arming: pfd_en released at three points of a 622 MHz period, fb_c 100 ps late
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp

.param vdd=1.8 vmid=0.95
.param per=1.608n edge=40p late=100p
.param t0=16.4n

.subckt binv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends binv

.subckt bbias pb vdd
xp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ib pb 0 10u
.ends bbias

* one PFD and its pump, released at trel
.subckt armcase vdd vss ref_c fb_c up dn trel=0
ven enin 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
xe enin pfd_en vdd vss binv
xpfd vdd vss ref_c fb_c pfd_en up upb dn dnb pfd
xb pb vdd bbias
vh hin 0 {vdd}
xh hin hold vdd vss binv
xc0 hold pump0 vdd vss binv
xcp vdd vss pb up upb dn dnb hold hold pump0 vctl charge_pump
vctl vctl 0 {vmid}
.ends armcase

vdd vdd 0 {vdd}
vss vss 0 0

* clocks through real drivers, one pair for each case
vref refs 0 pulse(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
vfb fbs 0 pulse(0 {vdd} {2n+late} {edge} {edge} {per/2-edge} {per})
rref1 refs refa1 50
rfb1 fbs fba1 50
xr11 refa1 refb1 vdd vss binv
xr12 refb1 ref1 vdd vss binv
xf11 fba1 fbb1 vdd vss binv
xf12 fbb1 fb1 vdd vss binv
rref2 refs refa2 50
rfb2 fbs fba2 50
xr21 refa2 refb2 vdd vss binv
xr22 refb2 ref2 vdd vss binv
xf21 fba2 fbb2 vdd vss binv
xf22 fbb2 fb2 vdd vss binv
rref3 refs refa3 50
rfb3 fbs fba3 50
xr31 refa3 refb3 vdd vss binv
xr32 refb3 ref3 vdd vss binv
xf31 fba3 fbb3 vdd vss binv
xf32 fbb3 fb3 vdd vss binv

* releases just after the late fb edge, mid period and late in the period
xa1 vdd vss ref1 fb1 up1 dn1 armcase trel={t0+0.15*per}
xa2 vdd vss ref2 fb2 up2 dn2 armcase trel={t0+0.45*per}
xa3 vdd vss ref3 fb3 up3 dn3 armcase trel={t0+0.85*per}

.options method=trap
.control
set num_threads=1
tran 20p 26n
foreach k 1 2 3
  meas tran tur when v(up$k)=0.9 rise=1
  meas tran tuf when v(up$k)=0.9 fall=1
  meas tran tdr when v(dn$k)=0.9 rise=1
  meas tran tdf when v(dn$k)=0.9 fall=1
  let up_first_$k = tdr gt tur
  let first_up_ps_$k = (tuf - tur)*1e12
  let first_dn_ps_$k = (tdf - tdr)*1e12
  let first_edge_ns_$k = tur*1e9
end
print up_first_1 first_up_ps_1 first_dn_ps_1 first_edge_ns_1
print up_first_2 first_up_ps_2 first_dn_ps_2 first_edge_ns_2
print up_first_3 first_up_ps_3 first_dn_ps_3 first_edge_ns_3
.endc
.end
