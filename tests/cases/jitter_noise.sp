* Resistor noise referred to a test current
r1 a 0 1k
r2 a b 2k
r3 b 0 2k
itest 0 a dc 0 ac 1
.control
set filetype=ascii
noise v(a) itest dec 2 1e3 1e6 1
setplot noise1
write jitter_noise.raw
setplot noise2
write jitter_noise_total.raw
.endc
.end
