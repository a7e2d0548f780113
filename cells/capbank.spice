* trim capacitor bank of one integrating node, both sides
.subckt capbank p n trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* side p, fixed branch with its switch always on
xcfp p bfp sky130_fd_pr__cap_mim_m3_1 w=30 l=35.09
xrfp bfp rfp vss sky130_fd_pr__res_high_po w=15 l=1
xsfp rfp vdd vss vss sky130_fd_pr__nfet_01v8 w=53.9 l=0.15 ad=15.6 as=15.6 pd=108 ps=108

* side p, binary branches; poly and switch in series give every branch
* the same tau_z, near 0.14 ns, and the poly varies less over corners
xc0p p b0p sky130_fd_pr__cap_mim_m3_1 w=4.835 l=4.835
xr0p b0p r0p vss sky130_fd_pr__res_high_po w=0.35 l=1
xs0p r0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xc1p p b1p sky130_fd_pr__cap_mim_m3_1 w=9.82 l=4.835
xr1p b1p r1p vss sky130_fd_pr__res_high_po w=0.7 l=1
xs1p r1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xc2p p b2p sky130_fd_pr__cap_mim_m3_1 w=19.79 l=4.835
xr2p b2p r2p vss sky130_fd_pr__res_high_po w=1.4 l=1
xs2p r2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7
xc3p p b3p sky130_fd_pr__cap_mim_m3_1 w=39.73 l=4.835
xr3p b3p r3p vss sky130_fd_pr__res_high_po w=2.8 l=1
xs3p r3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.7 ps=20.7
xc4p p b4p sky130_fd_pr__cap_mim_m3_1 w=79.61 l=4.835
xr4p b4p r4p vss sky130_fd_pr__res_high_po w=5.6 l=1
xs4p r4p trim4 vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
xc5p p b5p sky130_fd_pr__cap_mim_m3_1 w=159.4 l=4.835
xr5p b5p r5p vss sky130_fd_pr__res_high_po w=11.2 l=1
xs5p r5p trim5 vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side p, pull-downs of the bottom plates
xd0p b0p b0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p b1p b1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p b2p b2p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p b3p b3p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4p b4p b4p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5p b5p b5p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* side n, fixed branch with its switch always on
xcfn n bfn sky130_fd_pr__cap_mim_m3_1 w=30 l=35.09
xrfn bfn rfn vss sky130_fd_pr__res_high_po w=15 l=1
xsfn rfn vdd vss vss sky130_fd_pr__nfet_01v8 w=53.9 l=0.15 ad=15.6 as=15.6 pd=108 ps=108

* side n, binary branches
xc0n n b0n sky130_fd_pr__cap_mim_m3_1 w=4.835 l=4.835
xr0n b0n r0n vss sky130_fd_pr__res_high_po w=0.35 l=1
xs0n r0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xc1n n b1n sky130_fd_pr__cap_mim_m3_1 w=9.82 l=4.835
xr1n b1n r1n vss sky130_fd_pr__res_high_po w=0.7 l=1
xs1n r1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xc2n n b2n sky130_fd_pr__cap_mim_m3_1 w=19.79 l=4.835
xr2n b2n r2n vss sky130_fd_pr__res_high_po w=1.4 l=1
xs2n r2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7
xc3n n b3n sky130_fd_pr__cap_mim_m3_1 w=39.73 l=4.835
xr3n b3n r3n vss sky130_fd_pr__res_high_po w=2.8 l=1
xs3n r3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.7 ps=20.7
xc4n n b4n sky130_fd_pr__cap_mim_m3_1 w=79.61 l=4.835
xr4n b4n r4n vss sky130_fd_pr__res_high_po w=5.6 l=1
xs4n r4n trim4 vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
xc5n n b5n sky130_fd_pr__cap_mim_m3_1 w=159.4 l=4.835
xr5n b5n r5n vss sky130_fd_pr__res_high_po w=11.2 l=1
xs5n r5n trim5 vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side n, pull-downs of the bottom plates
xd0n b0n b0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n b1n b1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n b2n b2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3n b3n b3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n b4n b4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5n b5n b5n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, bottom plates to substrate
cwfp bfp vss 40f
cw0p b0p vss 1f
cw1p b1p vss 2f
cw2p b2p vss 4f
cw3p b3p vss 8f
cw4p b4p vss 16f
cw5p b5p vss 32f
cwfn bfn vss 40f
cw0n b0n vss 1f
cw1n b1n vss 2f
cw2n b2n vss 4f
cw3n b3n vss 8f
cw4n b4n vss 16f
cw5n b5n vss 32f
.ends capbank
