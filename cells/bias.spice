* bias from the 10 uA reference
.subckt bias vdd vss iref vbn vbnc vbpc vcm

* reference diode, 10 uA gives 6.7 uA in each w=2 l=1 source mirror;
* its gate is filtered
xn0 iref vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr0 iref vbn vss sky130_fd_pr__res_high_po_0p35 l=20
xc0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* pmos reference for the copies below
xn1 pr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm, a replica of the pair over 0.26 v for the source mirrors
xp2 vr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vr vr sx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 sx vss vss sky130_fd_pr__res_high_po_0p35 l=36

* ceiling on vcm from the pmos stack: vbpc sits one long-diode overdrive
* under vdd, and the clamp holds vcm within one threshold of it, so vcm
* falls where slow hot pmos devices need more room (130 mv at fs, 80 mv at
* ss, both at 1.71 v and 85 c; 7 mv at tt). Its gate is filtered so that
* vcm does not take the supply ripple that vbpc follows
xrg vbpc vg vss sky130_fd_pr__res_high_po_0p35 l=1028
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* the clamp is narrow so that its ceiling stays put under the lower vbpc
xq2 vss vg vr vr sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vcm filter, about 245 kohm and 1.25 pf (0.5 mhz) at tt; it feeds only gates
xrv vr vcm vss sky130_fd_pr__res_high_po_0p35 l=205
xc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* nmos cascode gate
xp3 vbnc pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos cascode gate, low enough for the correction devices at ff_hot; the
* narrow diode takes vbpc about 70 mv lower, because the long output cascodes
* need that much more source-gate voltage and would take it from the copies
xn4 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bypass: vbpc follows vdd, the vcm replica held to vss. Eight vbpc
* capacitors (7.7 pf) in place of two lift the worst of 60 mismatch
* samples by 1.3 db of supply rejection; their bottom plates sit on vdd so
* that the plates' substrate capacitance stays off vbpc
xc4 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc5 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc7 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc8 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc9 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc10 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc11 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc12 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
