* order6 buffers, bias and parking of the third biquad
.subckt mode order6 on off vbn vbn3 vcmfa3 vcmfb3 vpark vdd vss

* mode lines; the pin is static, so minimum devices will do
xi1n off order6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p off order6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n on off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p on off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias of the third biquad, cut and held low in fourth order. vbn
* sits near 0.75 v, so the nfet of the gate alone carries it
xs3 vbn vbn3 on off vdd vss tgate
xd3 vbn3 off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* correction gates of the third biquad held at vdd in fourth order, so
* its units draw no current through their correction devices
xua vcmfa3 on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub vcmfb3 on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* parking level for the nodes of the third biquad, a copy of the vcm
* replica in the bias without its ceiling clamp. The nodes are not parked
* on vcm itself: their 20 pf or so would charge through the 245 kohm vcm
* filter and hold vcm, and with it every cmfb reference, low for several
* microseconds after power-up
xr1 pq vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 pq pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3 vpark pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4 vpark vpark sx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 sx vss vss sky130_fd_pr__res_high_po_0p35 l=36
.ends mode
