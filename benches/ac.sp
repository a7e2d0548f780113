whole filter ac response at the nominal code
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

vbb bb 0 {vdd}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.save v(outp) v(outn) v(vcm)
.control
ac lin 341 5meg 22meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn)
.endc
