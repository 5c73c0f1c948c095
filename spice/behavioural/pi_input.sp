* Interpolator input stage, behavioural
.subckt pi_input in_p in_n out_p out_n nbias vcml vdd vss
cin_p in_p vss 8f
cin_n in_n vss 8f
bp vcml out_p i = -(1m*(0.5 - 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_p))/300)
rbp_hold vcml out_p 100k
bn vcml out_n i = -(1m*(0.5 + 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_n))/300)
rbn_hold vcml out_n 100k
cp out_p vss 50f
cn out_n vss 50f
.ends pi_input
