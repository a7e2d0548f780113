whole filter with order6 toggled while running, at the nominal code
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

vbb bb 0 {vdd}
vsp sp vcm dc 0
vsn sn vcm dc 0

.control
set num_threads=1

* sixth order at 0.5 us, fourth again at 11 us, from the fourth-order operating point
let level = @vbb[dc]
alter @vmode[pwl] = [ 0 0 0.5u 0 0.505u $&level 11u $&level 11.005u 0 ]
save v(vcm) v(xdut.mp) v(xdut.mn) v(xdut.b1p) v(xdut.b1n) v(xdut.m2p) v(xdut.m2n) v(xdut.b2p) v(xdut.b2n) v(xdut.m3p) v(xdut.m3n) v(xdut.b3p) v(xdut.b3n) i(vbb)

* no tone, so the step may grow to 10 ns away from the mode edges
tran 1n 21.5u 0 10n

* common mode of every integrating node 10 us after each edge
let cm1 = abs(v(xdut.mp) + v(xdut.mn) - 2*v(vcm))/2
let cm2 = abs(v(xdut.b1p) + v(xdut.b1n) - 2*v(vcm))/2
let cm3 = abs(v(xdut.m2p) + v(xdut.m2n) - 2*v(vcm))/2
let cm4 = abs(v(xdut.b2p) + v(xdut.b2n) - 2*v(vcm))/2
let cm5 = abs(v(xdut.m3p) + v(xdut.m3n) - 2*v(vcm))/2
let cm6 = abs(v(xdut.b3p) + v(xdut.b3n) - 2*v(vcm))/2
meas tran up1 find cm1 at=10.5u
meas tran up2 find cm2 at=10.5u
meas tran up3 find cm3 at=10.5u
meas tran up4 find cm4 at=10.5u
meas tran up5 find cm5 at=10.5u
meas tran up6 find cm6 at=10.5u
meas tran down1 find cm1 at=21u
meas tran down2 find cm2 at=21u
meas tran down3 find cm3 at=21u
meas tran down4 find cm4 at=21u
meas tran down5 find cm5 at=21u
meas tran down6 find cm6 at=21u
meas tran idd6 avg i(vbb) from=4u to=10.5u
meas tran idd4 avg i(vbb) from=15u to=21u

let cm_error_mv = 1000*up1
print cm_error_mv
let cm_error_mv = 1000*up2
print cm_error_mv
let cm_error_mv = 1000*up3
print cm_error_mv
let cm_error_mv = 1000*up4
print cm_error_mv
let cm_error_mv = 1000*up5
print cm_error_mv
let cm_error_mv = 1000*up6
print cm_error_mv
let cm_error_mv = 1000*down1
print cm_error_mv
let cm_error_mv = 1000*down2
print cm_error_mv
let cm_error_mv = 1000*down3
print cm_error_mv
let cm_error_mv = 1000*down4
print cm_error_mv
let cm_error_mv = 1000*down5
print cm_error_mv
let cm_error_mv = 1000*down6
print cm_error_mv
let idd6_ma = -1000*idd6
print idd6_ma
let idd4_ma = -1000*idd4
print idd4_ma
.endc
