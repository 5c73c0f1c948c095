* Tri-state phase detector, behavioural
.subckt pd ref_p ref_n fb_p fb_n smp_p smp_n pd_en late_p late_n early_p early_n order_ok nbias vcml vdd vss
bref dref vss v = v(ref_p) - v(ref_n)
bfb dfb vss v = v(fb_p) - v(fb_n)
bsmp dsmp vss v = v(smp_p) - v(smp_n)
ben den vss v = v(pd_en) - 0.5*v(vdd)
aref [dref dfb dsmp den] [dr df ds de] bridge_in
aone one_d one
azero zero_d zero
* start-up mask: armed by the first feedback edge after pd_en
amask one_d df zero_d de_clr arm arm_n dff
ainv de de_clr inv
alrst [rst_d arm_n] late_rst or
aerst [rst_d de_clr] early_rst or
alate one_d dr zero_d late_rst late_d late_nd dff
aearly one_d df zero_d early_rst early_d early_nd dff
aand [late_d early_d] rst_d andr
asamp ds dr_n zero_d zero_d ord ord_n dff
arinv dr dr_n inv
aout [late_d late_nd early_d early_nd] [late_a late_b early_a early_b] bridge_out
aord [ord] [order_ok] bridge_cmos
blp late_p vss v = v(vcml) - 0.3*v(late_b)
bln late_n vss v = v(vcml) - 0.3*v(late_a)
bep early_p vss v = v(vcml) - 0.3*v(early_b)
ben2 early_n vss v = v(vcml) - 0.3*v(early_a)
.model bridge_in adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model bridge_cmos dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model andr d_and(rise_delay=60p fall_delay=10p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model one d_pullup(load=0)
.model zero d_pulldown(load=0)
.ends pd
