* Clock pair for wrdata parsing
va a 0 pulse(2.2 2.5 100p 30p 30p 220p 500p)
vb b 0 pulse(2.5 2.2 100p 30p 30p 220p 500p)
rc a c 1k
cc c 0 50f
rd b d 1k
cd d 0 50f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1.2n 0 5p
wrdata clock_pair.txt v(a) v(b) v(c) v(d)
.endc
.end
