* Phase interpolator, behavioural
.subckt pi ev0_p ev0_n ev1_p ev1_n od0_p od0_n od1_p od1_n code0 code1 code2 code3 code4 code5 code6 lane_p lane_n nbias vcml vdd vss
bw w vss v = ((v(code0) > 0.6) + 2*(v(code1) > 0.6) + 4*(v(code2) > 0.6) + 8*(v(code3) > 0.6))/16
bk k vss v = (v(code4) > 0.6) + 2*(v(code5) > 0.6) + 4*(v(code6) > 0.6)
rw w vss 1meg
rk k vss 1meg
* even and odd phases bounding the octant, with polarity
bev ev vss v = v(k) < 0.5 ? v(ev0_p) - v(ev0_n) : v(k) < 2.5 ? v(ev1_p) - v(ev1_n) : v(k) < 4.5 ? v(ev0_n) - v(ev0_p) : v(k) < 6.5 ? v(ev1_n) - v(ev1_p) : v(ev0_p) - v(ev0_n)
bod od vss v = v(k) < 1.5 ? v(od0_p) - v(od0_n) : v(k) < 3.5 ? v(od1_p) - v(od1_n) : v(k) < 5.5 ? v(od0_n) - v(od0_p) : v(od1_n) - v(od1_p)
* weight toward the later phase of the octant
bmix mix vss v = (1 - (v(k) - 2*floor(v(k)/2)) + (2*(v(k) - 2*floor(v(k)/2)) - 1)*v(w))*v(ev) + ((v(k) - 2*floor(v(k)/2)) + (1 - 2*(v(k) - 2*floor(v(k)/2)))*v(w))*v(od)
bp vcml lane_p i = -(2m*(0.5 - 0.5*tanh(v(mix)/0.06)) - (v(vcml) - v(lane_p))/150)
rbp_hold vcml lane_p 100k
bn vcml lane_n i = -(2m*(0.5 + 0.5*tanh(v(mix)/0.06)) - (v(vcml) - v(lane_n))/150)
rbn_hold vcml lane_n 100k
cp lane_p vss 50f
cn lane_n vss 50f
.ends pi
