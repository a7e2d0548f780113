ideal rc low-pass for the wrdata reader
vin in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159.155p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10meg
wrdata ac.txt v(out) v(in)
tran 10n 3u 0 10n
wrdata tran.txt v(out) v(in)
.endc
.end
