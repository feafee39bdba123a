* line tap to CMOS
.subckt converter vdd vss pb line_en inp inn out

* enable
xenn enb line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static level
xenp enb line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static level

* coupling
xcp inp ap sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 80 fF, 10x the stage input
xcn inn an sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ matches xcp

* self bias
* The feedback is kept low (13 kohm) on purpose. The input node then relaxes
* between edges and each edge arrives as a partly differentiated step, which
* measured 60 ps less swing dependence than 100 to 200 kohm.
xrp s1p fp vss sky130_fd_pr__res_high_po w=0.35 l=15 $ about 13 kohm
xrn s1n fn vss sky130_fd_pr__res_high_po w=0.35 l=15 $ matches xrp
xswp fp line_en ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small against 13 kohm
xswn fn line_en an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xswp

* standby park
xparkp ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, out ends low
xparkn an line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, complement of xparkp

* gain chain, inp side
xn1p s1p ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4x the next stage, about 45 uA at threshold
xp1p s1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x n, threshold near vdd/2
xn2p s2p s1p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on s1p
xp2p s2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as stage 1
xn3p s3p s2p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as stage 2
xp3p s3p s2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as stage 2

* gain chain, inn side
xn1n s1n an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xn1p
xp1n s1n an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xp1p
xn2n s2n s1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xn2p
xp2n s2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xp2p
xn3n s3n s2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xn3p
xp3n s3n s2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xp3p

* weak cross coupling
xcnp s3n s3p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a third of stage 3
xcpp s3n s3p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xcnn s3p s3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcnp
xcpn s3p s3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcpp

* output and balancing dummy
xon out s3p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the PFD and wire
xop out s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for mobility
xdn dum s3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads s3n like s3p
xdp dum s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads s3n like s3p
.ends converter
