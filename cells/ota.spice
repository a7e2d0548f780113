* unit transconductor, about 15 uS at tt
.subckt ota inp inn outp outn vcmfb vbn vbnc vbpc vdd vss

* input pair, sources fed by their own mirrors; w=2 keeps the source
* mirrors in saturation under the vcm ceiling at fs, 1.71 v, 85 c
xm1 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, about 77 kohm, sets the gm of the unit
xrd sa sb vss sky130_fd_pr__res_high_po_0p35 l=69.5

* diode loads; lvt because the regular pfet leaves no common mode at ss_cold
xml1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first copy, each branch into its own output
xmc1 pa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 pb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes at four times the area and the same w/l, for about twice the
* gain, so the copy drains follow vdd closer
xmk1 outp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk2 outn vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second copy, through an nmos mirror out of the opposite output; both
* sides cascoded so that the copies see the drain voltages of the first copy
xmd1 pc da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 pd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj1 na vbpc pc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmj2 nb vbpc pd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 na vbnc ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 nb vbnc rb vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmos mirror at four times the area of w=1 l=0.5, for matching: the
* supply ripple that reaches the outputs follows its mismatch
xmn1 ra na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 rb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm1 qn na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 qp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1 outn vbnc qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2 outp vbnc qp vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode correction, about 0.2 ib a side, under the cascodes
xmf1 pa vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.57 l=0.5 ad=0.17 as=0.17 pd=1.72 ps=1.72
xmf2 pb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.57 l=0.5 ad=0.17 as=0.17 pd=1.72 ps=1.72
xmb1 qp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb2 qn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
