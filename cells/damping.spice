* switched damping across node a, sixth-order mode only
.subckt damping p n on off vdd vss

* two poly halves with the gate between them, so the gate sits at the
* common mode and carries no signal swing of its own; about 570 kohm
* in all, 1.75 us with the gate, raises 1/q of the biquad by about 0.015
xr1 p m1 vss sky130_fd_pr__res_high_po_0p35 l=254
xs m1 m2 on off vdd vss tgate
xr2 m2 n vss sky130_fd_pr__res_high_po_0p35 l=254
.ends damping
