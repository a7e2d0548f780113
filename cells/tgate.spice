* transmission gate for a switch at vcm
.subckt tgate a b on off vdd vss

* the nfet alone has under a threshold of drive at vcm on ss_cold, so the
* lvt pfet carries the switch there; about 4 kohm at ss_cold and 2.5 kohm
* at tt, so the output multiplexer lags under 20 mrad at 10.7 mhz
xn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate
