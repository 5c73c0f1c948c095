* Tail bias, behavioural
.subckt tail_bias iref band0 band1 vctrl v_lo v_ref itail_out nbias vcml vdd vss
rref iref vss 10k
bnb nbias vss v = 0.5
bout vss itail_out i = 400u*pwr(0.779, (0.5 + 0.5*tanh((v(band0) - 0.6)/0.05)) + 2*(0.5 + 0.5*tanh((v(band1) - 0.6)/0.05)))*(1 - 0.25*(v(vctrl) - v(v_lo))/(0.2*v(vdd)/1.2))
.ends tail_bias
