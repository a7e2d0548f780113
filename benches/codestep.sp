begif code step, trim bank bottom plates after a step from code 0 to 32
.include ../cells/integrator.spice
.include ../cells/biquad.spice
.include ../cells/begif_filter.spice
.include fixture.sp
.option klu

* supply ramp from the baseband, inputs quiet
vbb bb 0 pwl(0 0 1u {vdd})
vsp sp vcm dc 0
vsn sn vcm dc 0

.save v(vcm) v(xdut.mp) v(xdut.mn) v(xdut.b1p) v(xdut.b1n) v(outp) v(outn) v(xdut.b2p) v(xdut.b2n)

.control
set num_threads=1
set step = 10e-6
set stop = 20e-6
alterparam code=0
alterparam code2=32
alterparam tstep=$step
reset
tran 1n $stop 0 2n

* common mode of every integrating node against its own level before the step;
* its static offset from vcm is the startup row's
let before = (time ge $step - 1e-6) * (time lt $step)
let cm1 = (v(xdut.mp) + v(xdut.mn))/2 - v(vcm)
let cm2 = (v(xdut.b1p) + v(xdut.b1n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
let cm4 = (v(xdut.b2p) + v(xdut.b2n))/2 - v(vcm)
let d1 = abs(cm1 - mean(before*cm1)/mean(before))
let d2 = abs(cm2 - mean(before*cm2)/mean(before))
let d3 = abs(cm3 - mean(before*cm3)/mean(before))
let d4 = abs(cm4 - mean(before*cm4)/mean(before))
let d12 = (d1 + d2 + abs(d1 - d2))/2
let d34 = (d3 + d4 + abs(d3 - d4))/2
let worst = (d12 + d34 + abs(d12 - d34))/2

* the band means nothing unless the nodes are still before the step
let drift_mv = 1000*vecmax(before*worst)
echo common mode moves $&drift_mv mV in the microsecond before the step
if drift_mv gt 10
  echo common mode has not settled before the step
  quit 1
end

* last sample outside the band, at least 2 us before the end of the run
let after = time gt $step
let outside = after*(worst gt 0.01)
let last = vecmax(outside*time)
if last gt $stop - 2e-6
  echo common mode has not settled for good 2 us before the end of the run
  quit 1
end
if last lt $step
  let last = $step
end

let settle_us = 1e6*(last - $step)
let cm_step_mv = 1000*vecmax(after*worst)
print settle_us
print cm_step_mv
.endc
