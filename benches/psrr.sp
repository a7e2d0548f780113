whole filter supply rejection at the nominal code
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

vbb bb 0 dc {vdd} ac 0
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bb) v(sp) v(sn) v(vcm)

* dc output, carried into the signal file as constant columns
op
set opplot = $curplot

* differential signal, no ripple
ac lin 121 8meg 14meg
let op_outp = real(v(outp))*0 + {$opplot}.v(outp)
let op_outn = real(v(outn))*0 + {$opplot}.v(outn)
wrdata psrr_signal.txt v(outp) v(outn) v(bb) v(sp) v(sn) v(vcm) op_outp op_outn

* ripple on the baseband supply, no signal, read at 10.7 mhz
alter vbb ac = 1
alter vsp ac = 0
alter vsn ac = 0
ac lin 5 10.6meg 10.8meg
wrdata psrr_ripple.txt v(outp) v(outn) v(bb) v(sp) v(sn) v(vcm)
.endc
