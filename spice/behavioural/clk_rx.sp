* Clock receiver, behavioural
.subckt clk_rx ck_p ck_n out_p out_n nbias vcml vdd vss
rterm_p ck_p vcml 50
rterm_n ck_n vcml 50
bp vcml out_p i = -(2m*(0.5 - 0.5*tanh((v(ck_p) - v(ck_n))/0.06)) - (v(vcml) - v(out_p))/150)
rbp_hold vcml out_p 100k
bn vcml out_n i = -(2m*(0.5 + 0.5*tanh((v(ck_p) - v(ck_n))/0.06)) - (v(vcml) - v(out_n))/150)
rbn_hold vcml out_n 100k
cp out_p vss 40f
cn out_n vss 40f
.ends clk_rx
