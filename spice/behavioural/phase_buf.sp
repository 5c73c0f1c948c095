* Phase buffer, behavioural
.subckt phase_buf in_p in_n out_p out_n nbias vcml vdd vss
bp vcml out_p i = -(2m*(0.5 - 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_p))/150)
rbp_hold vcml out_p 100k
bn vcml out_n i = -(2m*(0.5 + 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_n))/150)
rbn_hold vcml out_n 100k
cp out_p vss 60f
cn out_n vss 60f
cin_p in_p vss 10f
cin_n in_n vss 10f
.ends phase_buf
