* kaytap top level
.subckt kaytap vdd vss ref band1 band0 pump1 pump0 preset hold pfd_en line_en outside_clear search standby clock_stop
+ pi0_c3 pi0_c2 pi0_c1 pi0_c0 pi1_c3 pi1_c2 pi1_c1 pi1_c0 pi2_c3 pi2_c2 pi2_c1 pi2_c0 pi3_c3 pi3_c2 pi3_c1 pi3_c0
+ clk_sample0 clk_sample1 clk_sample2 clk_sample3 clk_div vctl_high vctl_low early outside harmonic

* bias and reference path
xbias vdd vss pb bias_core
xrefbuf vdd vss pb ref line_en standby clock_stop buffer_trim drivep driven refd divider_run ref_buffer
xdcc vdd vss pb line_en hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn dcc

* buffer trim at its no-correction point
* The dcc trims the last dummy stage, whose duty holds at tap 0, so the buffer
* trim only sits at mid-range. The divider draws about 4.5 uA and is footed on line_en.
xbtrimtop vdd buffer_trim vss sky130_fd_pr__res_high_po w=0.35 l=220
xbtrimbot buffer_trim btrimfoot vss sky130_fd_pr__res_high_po w=0.35 l=220
xbtrimfoot btrimfoot line_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 ohm, moves the trim by about 0.2 mV

* line and its bias
xline vdd vdd vss drivep driven pb vctl line_en band1 band0 trimp trimn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n vbn delay_line
* converters, one on every tap; fb_c takes tap 4 inverted
xconv0 vdd vss pb line_en tap0p tap0n ref_c converter
xconv1 vdd vss pb line_en tap1p tap1n conv1_out converter
xconv2 vdd vss pb line_en tap2p tap2n tap2_c converter
xconv3 vdd vss pb line_en tap3p tap3n conv3_out converter
xconv4 vdd vss pb line_en tap4n tap4p fb_c converter

* phase detection and pump
xpfd vdd vss ref_c fb_c pfd_en up upb dn dnb pfd
xpump vdd vss pb up upb dn dnb hold pump1 pump0 vctl charge_pump
xfilter vdd vss vctl preset loop_filter
xmonitor vdd vss pb vctl search line_en vctl_high vctl_low vctl_monitor
xsampler vdd vss ref_c fb_c tap2_c outside_clear early outside harmonic lock_sampler
xdivider vdd vss refd divider_run clk_div divider

* sampling clocks at 0, 90, 180 and 270 degrees
xpi0 vdd vss pb line_en tap0p tap0n tap1p tap1n pi0_c3 pi0_c2 pi0_c1 pi0_c0 pi0p pi0n interpolator
xpi1 vdd vss pb line_en tap2p tap2n tap3p tap3n pi1_c3 pi1_c2 pi1_c1 pi1_c0 pi1p pi1n interpolator
xpi2 vdd vss pb line_en tap0n tap0p tap1n tap1p pi2_c3 pi2_c2 pi2_c1 pi2_c0 pi2p pi2n interpolator
xpi3 vdd vss pb line_en tap2n tap2p tap3n tap3p pi3_c3 pi3_c2 pi3_c1 pi3_c0 pi3p pi3n interpolator
xbuf0 vdd vss pb line_en pi0p pi0n clk_sample0 output_buffer
xbuf1 vdd vss pb line_en pi1p pi1n clk_sample1 output_buffer
xbuf2 vdd vss pb line_en pi2p pi2n clk_sample2 output_buffer
xbuf3 vdd vss pb line_en pi3p pi3n clk_sample3 output_buffer

* Tap 4 carries no sampling interpolator, so a dummy with both pairs on it gives it
* the same two-pair load as taps 0 to 3. Its code is tied to 0 and its output is unused.
xpidummy vdd vss pb line_en tap4p tap4n tap4n tap4p vss vss vss vss dummyp dummyn interpolator

* estimated wire loads, to be replaced by extraction once drawn
cw_tap0p tap0p vss 8f
cw_tap0n tap0n vss 8f
cw_tap1p tap1p vss 8f
cw_tap1n tap1n vss 8f
cw_tap2p tap2p vss 8f
cw_tap2n tap2n vss 8f
cw_tap3p tap3p vss 8f
cw_tap3n tap3n vss 8f
cw_tap4p tap4p vss 8f
cw_tap4n tap4n vss 8f
cw_drivep drivep vss 10f
cw_driven driven vss 10f
cw_refc ref_c vss 6f
cw_fbc fb_c vss 6f
cw_tap2c tap2_c vss 6f
cw_conv1 conv1_out vss 3f
cw_conv3 conv3_out vss 3f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctl vctl vss 10f
cw_pb pb vss 60f
cw_trimp trimp vss 5f
cw_trimn trimn vss 5f
cw_refd refd vss 5f
cw_run divider_run vss 3f
cw_pi0p pi0p vss 4f
cw_pi0n pi0n vss 4f
cw_pi1p pi1p vss 4f
cw_pi1n pi1n vss 4f
cw_pi2p pi2p vss 4f
cw_pi2n pi2n vss 4f
cw_pi3p pi3p vss 4f
cw_pi3n pi3n vss 4f
cw_dummyp dummyp vss 4f
cw_dummyn dummyn vss 4f
.ends kaytap
