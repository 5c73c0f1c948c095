* Bench clock source
.subckt clock_source ck_p ck_n vcml params: freq=2e9 edge=30p delay=0 stop=0.1 level=0

* derived timing
.param rise = {edge/0.8}
.param period = {1/freq}
.param pulses = {max(1, floor((stop - delay)*freq))}
.param hold = {delay + (pulses - 0.5)*period}
.param settle = {0.3*(1 - level)}

* open-circuit swing from vcml down to vcml - 0.6 V
vpulse_p drive_p vcml pulse(0 -0.6 {delay} {rise} {rise} {period/2 - rise} {period} {pulses})
vpulse_n drive_n vcml pulse(-0.6 0 {delay} {rise} {rise} {period/2 - rise} {period} {pulses})

* Move both sides to the mid level at the last edge when level=0. With level=1 the pulses just end, leaving ck_p high.
vhold_p source_p drive_p pwl(0 0 {hold} 0 {hold + rise} {-settle})
vhold_n source_n drive_n pwl(0 0 {hold} 0 {hold + rise} {settle})

* source impedance
rsource_p source_p ck_p 50
rsource_n source_n ck_n 50
.ends clock_source
