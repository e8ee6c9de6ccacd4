rc low-pass, 1 kohm and 159.155 nF (fc 1 kHz), for wrdata reader tests
vin in 0 dc 0 ac 1 sin(0 0.1 1k)
r1 in out 1k
c1 out 0 159.1549431n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 10 100k
wrdata rc_ac.txt v(out) vdb(out) v(in)
tran 50u 1m
wrdata rc_tran.txt v(out) v(in)
set appendwrite
ac dec 2 100 10k
wrdata rc_ac_append.txt v(out)
ac dec 3 100 10k
wrdata rc_ac_append.txt v(out) vdb(out)
.endc
.end
