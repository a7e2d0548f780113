ideal rc low-pass for the session runner
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 2u 0)
r1 in out 1k
c1 out 0 159.155p
.end
