* Tail bias, behavioural
.subckt tail_bias iref band0 band1 vctrl v_lo v_ref itail_out iswing_out nbias vcml vdd vss
rref iref vss 10k
bnb nbias vss v = 0.5
* Gray-coded band bus: band number 2 g1 + (g1 xor g0)
bg0 g0 vss v = 0.5 + 0.5*tanh((v(band0) - 0.6)/0.05)
bg1 g1 vss v = 0.5 + 0.5*tanh((v(band1) - 0.6)/0.05)
bout vss itail_out i = 400u*pwr(0.779, 2*v(g1) + v(g0) + v(g1) - 2*v(g0)*v(g1))*(1 - 0.25*(v(vctrl) - v(v_lo))/(0.2*v(vdd)/1.2))
bswing vss iswing_out i = 54u*v(vdd)/1.2
.ends tail_bias
