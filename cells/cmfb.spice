* common-mode feedback of one integrating node
.subckt cmfb outp outn vcm vcmfb vbn vdd vss

* sense divider, bypassed so that it has no pole of its own; 1.3 Mohm a side
* keeps the sense loading inside the q budget
xrs1 outp vc vss sky130_fd_pr__res_high_po_0p35 l=1336.35
xrs2 outn vc vss sky130_fd_pr__res_high_po_0p35 l=1336.35
xcs1 outp vc sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcs2 outn vc sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* tail, three source-mirror units, about 20 uA
xt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error pair, lvt for room under vcm
xa1 dx vc tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 vcmfb vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads, the reference side mirrors into the correction devices
xl1 dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xl2 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cross-coupled loads at 0.6 of the diode width take back most of the diode
* gm, which adds about 12 dB of dc loop gain. Diode and cross device together
* keep the 4 um of the single diode that they replace, so the correction
* devices still carry 0.2 ib at balance. The ratio stays well below one to
* avoid latching, and the vcmfb pole stays far enough above the crossover.
xx1 dx vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xx2 vcmfb dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends cmfb
