transmission gates at vcm, on and off, and the switched damping
.include ../cells/bias.spice
.include ../cells/tgate.spice
.include ../cells/damping.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbn vbnc vbpc vcm bias

* both sides of every switch at vcm, 10 mv apart
ea a 0 vcm 0 1
vh h a dc 10m
vq q a dc 5m
vr a r dc 5m

* gate and damping cell on, and one gate off
vtg_on h ho dc 0
xon ho a vdd 0 vdd 0 tgate
vtg_off h hf dc 0
xoff hf a 0 vdd vdd 0 tgate
vdamp q qd dc 0
xdamp qd r vdd 0 vdd 0 damping

.control
set num_threads=1
op
let ron_kohm = 10m/i(vtg_on)/1k
print ron_kohm
let roff_gohm = 10m/i(vtg_off)/1g
print roff_gohm
let damping_us = 1e6*i(vdamp)/10m
print damping_us
.endc
