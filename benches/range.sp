begif trim range, whole filter ac at codes 0, 23 and 63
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
save v(outp) v(outn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* each code set on the trim sources by alter, since alterparam and reset
* would load the whole filter again
let level = @vbb[dc]
foreach code 0 23 63
  foreach pin 5 4 3 2 1 0
    let pin_level = level*(floor($code/2^$pin) - 2*floor($code/2^($pin+1)))
    alter @vt{$pin}[pwl] = [ 0 $&pin_level 1 $&pin_level 2 $&pin_level ]
  end
  op
  let pins = 32*(v(trim5) gt 0.5) + 16*(v(trim4) gt 0.5) + 8*(v(trim3) gt 0.5) + 4*(v(trim2) gt 0.5) + 2*(v(trim1) gt 0.5) + (v(trim0) gt 0.5)
  echo trim pins read code $&pins
  if pins ne $code
    echo trim pins do not follow code $code
    quit 1
  end
  ac dec 200 3meg 30meg
  wrdata range_{$code}.txt v(outp) v(outn)
end
.endc
