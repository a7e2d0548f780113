whole filter from power-up, 10.7 mhz tone at the nominal code
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

* supply ramp from the baseband, then a 100 mvpp differential tone
vbb bb 0 pwl(0 0 1u {vdd})
vsp sp vcm dc 0 sin(0 25m 10.7meg)
vsn sn vcm dc 0 sin(0 -25m 10.7meg)

.save v(outp) v(outn) v(vcm) v(xdut.mp) v(xdut.mn) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) i(vbb)
.tran 1n 16u 0 2n

.control
run

* common mode of every integrating node 10 us after the ramp
let cm1 = abs(v(xdut.mp) + v(xdut.mn) - 2*v(vcm))/2
let cm2 = abs(v(xdut.b1p) + v(xdut.b1n) - 2*v(vcm))/2
let cm3 = abs(v(outp) + v(outn) - 2*v(vcm))/2
let cm4 = abs(v(xdut.b2p) + v(xdut.b2n) - 2*v(vcm))/2
meas tran cm1a find cm1 at=11u
meas tran cm1b find cm2 at=11u
meas tran cm2a find cm3 at=11u
meas tran cm2b find cm4 at=11u
meas tran idd avg i(vbb) from=6u to=16u

set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn)
let cm_error_mv = 1000*cm1a
print cm_error_mv
let cm_error_mv = 1000*cm1b
print cm_error_mv
let cm_error_mv = 1000*cm2a
print cm_error_mv
let cm_error_mv = 1000*cm2b
print cm_error_mv
let idd_ma = -1000*idd
print idd_ma
.endc
