* Delay line, behavioural
.subckt delay_line tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail_in iswing_in vcml vdd vss
* sense the tail current
rsense itail_in vss 1.5k
rswing iswing_in vss 10k
xs1 tap0_p tap0_n tap1_p tap1_n itail_in vcml vss stage
xs2 tap1_p tap1_n tap2_p tap2_n itail_in vcml vss stage
xs3 tap2_p tap2_n tap3_p tap3_n itail_in vcml vss stage
xs4 tap3_p tap3_n tap4_p tap4_n itail_in vcml vss stage
.ends delay_line

* Stage with a swing held at 300 mV, so its delay follows 1/I
.subckt stage in_p in_n out_p out_n itail vcml vss
bp vcml out_p i = -(v(itail)/1.5k*(0.5 - 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_p))*v(itail)/1.5k/0.3)
rbp_hold vcml out_p 100k
bn vcml out_n i = -(v(itail)/1.5k*(0.5 + 0.5*tanh((v(in_p) - v(in_n))/0.06)) - (v(vcml) - v(out_n))*v(itail)/1.5k/0.3)
rbn_hold vcml out_n 100k
cp out_p vss 70f
cn out_n vss 70f
.ends stage
