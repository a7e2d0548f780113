ota transconductance and excess phase

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbn vbnc vbpc vcm bias

* inputs around vcm; outputs held at vcm to read their short-circuit current
eip inp vcm ip 0 1
ein inn vcm in 0 1
vip ip 0 dc 0 ac 0.5
vin in 0 dc 0 ac -0.5
eop outp 0 vcm 0 1
eon outn 0 vcm 0 1
xdut inp inn outp outn vcmfb vbn vbnc vbpc vdd 0 ota
xcm outp outn vcm vcmfb vbn vdd 0 cmfb

* output admittance of a second unit, inputs quiet
eop2 outp2 0 op2 0 1
eon2 outn2 0 on2 0 1
vop2 op2 vcm dc 0 ac 0.5
von2 on2 vcm dc 0 ac -0.5
xdut2 vcm vcm outp2 outn2 vcmfb vbn vbnc vbpc vdd 0 ota

.control
ac dec 50 100k 100meg
let gm = (i(eop) - i(eon)) / 2
let gmabs = mag(gm)
let gmph = cph(gm)
meas ac gm1 find gmabs at=1meg
meas ac ph0 find gmph at=10.7meg
let yout = (i(eop2) - i(eon2)) / 2
let gout = -real(yout)
meas ac gout1 find gout at=10.7meg
let gout_us = 1e6 * gout1
let gm_us = 1e6 * gm1
let lag_mrad = -1000 * ph0
print gm_us lag_mrad gout_us
.endc
