* trim capacitor bank of one integrating node, both sides
.subckt capbank p n trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* side p, fixed branch of 34 units with its switch always on; the two
* beyond the binary 32 centre a typical die near code 23 with the
* extracted wiring of the second cut
xcfp p bfp mim32
xcfp2 p bfp mim2
xrfp1 bfp rfp vss sky130_fd_pr__res_high_po_5p73 l=1.07
xrfp2 bfp rfp vss sky130_fd_pr__res_high_po_5p73 l=1.07
xsfp rfp vdd vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side p, binary branches; poly and switch in series give every branch
* the same tau_z, near 0.14 ns, and the poly varies less over corners
xc0p p b0p mim1
xr0p b0p r0p vss sky130_fd_pr__res_high_po_0p35 l=1
xs0p r0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xc1p p b1p mim2
xr1p b1p r1p vss sky130_fd_pr__res_high_po_0p69 l=0.97
xs1p r1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xc2p p b2p mim4
xr2p b2p r2p vss sky130_fd_pr__res_high_po_1p41 l=1.02
xs2p r2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7
xc3p p b3p mim8
xr3p b3p r3p vss sky130_fd_pr__res_high_po_2p85 l=1.04
xs3p r3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.7 ps=20.7
xc4p p b4p mim16
xr4p b4p r4p vss sky130_fd_pr__res_high_po_5p73 l=1.05
xs4p r4p trim4 vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
xc5p p b5p mim32
xr5p1 b5p r5p vss sky130_fd_pr__res_high_po_5p73 l=1.07
xr5p2 b5p r5p vss sky130_fd_pr__res_high_po_5p73 l=1.07
xs5p r5p trim5 vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side p, pull-downs of the bottom plates
xd0p b0p b0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p b1p b1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p b2p b2p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p b3p b3p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4p b4p b4p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5p b5p b5p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* side n, fixed branch
xcfn n bfn mim32
xcfn2 n bfn mim2
xrfn1 bfn rfn vss sky130_fd_pr__res_high_po_5p73 l=1.07
xrfn2 bfn rfn vss sky130_fd_pr__res_high_po_5p73 l=1.07
xsfn rfn vdd vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side n, binary branches
xc0n n b0n mim1
xr0n b0n r0n vss sky130_fd_pr__res_high_po_0p35 l=1
xs0n r0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xc1n n b1n mim2
xr1n b1n r1n vss sky130_fd_pr__res_high_po_0p69 l=0.97
xs1n r1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xc2n n b2n mim4
xr2n b2n r2n vss sky130_fd_pr__res_high_po_1p41 l=1.02
xs2n r2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7
xc3n n b3n mim8
xr3n b3n r3n vss sky130_fd_pr__res_high_po_2p85 l=1.04
xs3n r3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.7 ps=20.7
xc4n n b4n mim16
xr4n b4n r4n vss sky130_fd_pr__res_high_po_5p73 l=1.05
xs4n r4n trim4 vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
xc5n n b5n mim32
xr5n1 b5n r5n vss sky130_fd_pr__res_high_po_5p73 l=1.07
xr5n2 b5n r5n vss sky130_fd_pr__res_high_po_5p73 l=1.07
xs5n r5n trim5 vss vss sky130_fd_pr__nfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2

* side n, pull-downs of the bottom plates
xd0n b0n b0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n b1n b1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n b2n b2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3n b3n b3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n b4n b4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5n b5n b5n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends capbank

* binary groups of the unit capacitor; the mim generator draws at most 30 um a side
.subckt mim1 top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
.ends mim1

.subckt mim2 top bottom
xa top bottom mim1
xb top bottom mim1
.ends mim2

.subckt mim4 top bottom
xa top bottom mim2
xb top bottom mim2
.ends mim4

.subckt mim8 top bottom
xa top bottom mim4
xb top bottom mim4
.ends mim8

.subckt mim16 top bottom
xa top bottom mim8
xb top bottom mim8
.ends mim16

.subckt mim32 top bottom
xa top bottom mim16
xb top bottom mim16
.ends mim32
