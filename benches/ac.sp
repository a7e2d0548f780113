filter ac while designing
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp

vbb bb 0 {vdd}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
op
print v(vcm) v(outp) v(xdut.mp) v(xdut.xbq1.bp)
print -i(vbb)
print v(xdut.xbq1.vcmfa) v(xdut.xbq1.xia.xcm.vc) v(xdut.xbq1.xia.xcm.tail) v(xdut.xbq1.xia.xu1.pa) v(xdut.xbq1.xia.xu1.qp) v(xdut.xbq1.xia.xu1.sa)
print @m.xdut.xbq1.xia.xu1.xmf1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbq1.xia.xu1.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbq1.xia.xu1.xmm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbq1.xia.xu1.xmb1.msky130_fd_pr__nfet_01v8[id]
ac lin 341 5meg 22meg
let h = v(outp) - v(outn)
let hm = mag(h)
let h1 = v(xdut.mp) - v(xdut.mn)
let h1m = mag(h1)
set wr_singlescale
set wr_vecnames
wrdata $ROOT/build/ac_dev.txt hm h1m
meas ac pk max hm
meas ac fpk when hm=pk
meas ac pk1 max h1m
meas ac fpk1 when h1m=pk1
.endc
