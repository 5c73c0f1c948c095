* CMOS divider, behavioural
.subckt div2_cmos ck rst_n clk_ctrl vdd vss
ain [ck rst_n] [ck_d rst_d] bridge_in
ainv rst_d rst_nd inv
aff q_nd ck_d zero_d rst_nd q_d q_nd dff
azero zero_d zero
aout [q_d] [clk_ctrl] bridge_out
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
.model dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model zero d_pulldown(load=0)
.ends div2_cmos
