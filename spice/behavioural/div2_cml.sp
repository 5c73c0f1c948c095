* CML divider, behavioural
.subckt div2_cml ck_p ck_n q_p q_n nbias vcml vdd vss
bck dck vss v = v(ck_p) - v(ck_n)
ain [dck] [ck_d] bridge_in
aff q_nd ck_d zero_d zero_d q_d q_nd dff
azero zero_d zero
aout [q_d q_nd] [qa qb] bridge_out
bqp q_p vss v = v(vcml) - 0.3*v(qb)
bqn q_n vss v = v(vcml) - 0.3*v(qa)
.model bridge_in adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model zero d_pulldown(load=0)
.ends div2_cml
