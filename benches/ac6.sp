whole filter ac response in both modes at the nominal code
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

vbb bb 0 {vdd}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* fourth order, then sixth from its own operating point
ac lin 341 5meg 22meg
wrdata ac4.txt v(outp) v(outn)
let level = @vbb[dc]
alter @vmode[pwl] = [ 0 $&level 1 $&level 2 $&level 3 $&level 4 $&level ]
ac lin 341 5meg 22meg
wrdata ac6.txt v(outp) v(outn)
.endc
