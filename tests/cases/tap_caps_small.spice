* delay_line in the form of its Magic extraction, a written case: the cards of tap k carry k + 1 times those of tap 0
.subckt delay_line vdd vss inp inn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
X0 tap0n xdummy3_gp xdummy3_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.25
X1 pre2n rl2n sky130_fd_pr__cap_mim_m3_1 l=8.06 w=8.06
Cw0 pre2p xdummy3_gp 3e-15
Cw1 xdummy3_gn pre2n 3.5e-15
Cw2 tap0p vss 4e-15
Cw3 tap0n vss 5e-15
Cw4 tap0n tap0p 1e-15
Cw5 tap0p xstage1_gp 6e-15
Cw6 tap0n xstage1_gn 7e-15
Cw7 tap0p xbank0_b1p 2e-15
Cw8 xbank0_b2n tap0n 3e-15
Cw9 tap0n xbank0_b1p 4e-16
Cw10 xdummy3_gp tap0n 5e-16
Cw11 xdummy3_gn tap0p 2.5e-16
Cw12 xdummy3_gp tap0p 2e-16
Cw13 tap0n xdummy3_gn 1e-16
Cw14 xdummy3_gp vss 1.5e-15
Cw15 xdummy3_gn vss 1.25e-15
Cw16 xdummy3_tail vss 2.5e-15
Cw17 xdummy3_gp xdummy3_tail 7.5e-16
Cw18 tap1p vss 8e-15
Cw19 tap1n vss 1e-14
Cw20 tap1n tap1p 2e-15
Cw21 tap1p xstage2_gp 1.2e-14
Cw22 tap1n xstage2_gn 1.4e-14
Cw23 tap1p xbank1_b1p 4e-15
Cw24 xbank1_b2n tap1n 6e-15
Cw25 tap1n xbank1_b1p 8e-16
Cw26 xstage1_gp tap1n 1e-15
Cw27 xstage1_gn tap1p 5e-16
Cw28 xstage1_gp tap1p 4e-16
Cw29 tap1n xstage1_gn 2e-16
Cw30 xstage1_gp vss 3e-15
Cw31 xstage1_gn vss 2.5e-15
Cw32 xstage1_tail vss 5e-15
Cw33 xstage1_gp xstage1_tail 1.5e-15
Cw34 tap2p vss 1.2e-14
Cw35 tap2n vss 1.5e-14
Cw36 tap2n tap2p 3e-15
Cw37 tap2p xstage3_gp 1.8e-14
Cw38 tap2n xstage3_gn 2.1e-14
Cw39 tap2p xbank2_b1p 6e-15
Cw40 xbank2_b2n tap2n 9e-15
Cw41 tap2n xbank2_b1p 1.2e-15
Cw42 xstage2_gp tap2n 1.5e-15
Cw43 xstage2_gn tap2p 7.5e-16
Cw44 xstage2_gp tap2p 6e-16
Cw45 tap2n xstage2_gn 3e-16
Cw46 xstage2_gp vss 4.5e-15
Cw47 xstage2_gn vss 3.75e-15
Cw48 xstage2_tail vss 7.5e-15
Cw49 xstage2_gp xstage2_tail 2.25e-15
Cw50 tap3p vss 1.6e-14
Cw51 tap3n vss 2e-14
Cw52 tap3n tap3p 4e-15
Cw53 tap3p xstage4_gp 2.4e-14
Cw54 tap3n xstage4_gn 2.8e-14
Cw55 tap3p xbank3_b1p 8e-15
Cw56 xbank3_b2n tap3n 1.2e-14
Cw57 tap3n xbank3_b1p 1.6e-15
Cw58 xstage3_gp tap3n 2e-15
Cw59 xstage3_gn tap3p 1e-15
Cw60 xstage3_gp tap3p 8e-16
Cw61 tap3n xstage3_gn 4e-16
Cw62 xstage3_gp vss 6e-15
Cw63 xstage3_gn vss 5e-15
Cw64 xstage3_tail vss 1e-14
Cw65 xstage3_gp xstage3_tail 3e-15
Cw66 tap4p vss 2e-14
Cw67 tap4n vss 2.5e-14
Cw68 tap4n tap4p 5e-15
Cw69 tap4p xend_gp 3e-14
Cw70 tap4n xend_gn 3.5e-14
Cw71 tap4p xbank4_b1p 1e-14
Cw72 xbank4_b2n tap4n 1.5e-14
Cw73 tap4n xbank4_b1p 2e-15
Cw74 xstage4_gp tap4n 2.5e-15
Cw75 xstage4_gn tap4p 1.25e-15
Cw76 xstage4_gp tap4p 1e-15
Cw77 tap4n xstage4_gn 5e-16
Cw78 xstage4_gp vss 7.5e-15
Cw79 xstage4_gn vss 6.25e-15
Cw80 xstage4_tail vss 1.25e-14
Cw81 xstage4_gp xstage4_tail 3.75e-15
.ends delay_line
