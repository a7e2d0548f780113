begif centre frequency against code, whole filter ac at every eighth code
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

foreach code 0 8 16 24 32 40 48 56 63
  alterparam code=$code
  reset
  op
  let pins = 32*(v(trim5) gt 0.5) + 16*(v(trim4) gt 0.5) + 8*(v(trim3) gt 0.5) + 4*(v(trim2) gt 0.5) + 2*(v(trim1) gt 0.5) + (v(trim0) gt 0.5)
  echo trim pins read code $&pins
  if pins ne $code
    echo trim pins do not follow code $code
    quit 1
  end
  ac dec 200 3meg 30meg
  wrdata codes_{$code}.txt v(outp) v(outn)
end
.endc
