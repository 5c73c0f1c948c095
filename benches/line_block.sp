* Line block for the model bench: the core without detector, pump and divider chain

.subckt line_block ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ l0e0_p l0e0_n l0e1_p l0e1_n l0o0_p l0o0_n l0o1_p l0o1_n
+ l1e0_p l1e0_n l1e1_p l1e1_n l1o0_p l1o0_n l1o1_p l1o1_n
+ l2e0_p l2e0_n l2e1_p l2e1_n l2o0_p l2o0_n l2o1_p l2o1_n
+ l3e0_p l3e0_n l3e1_p l3e1_n l3o0_p l3o0_n l3o1_p l3o1_n
+ clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss

* receiver and line
xrx ck_p ck_n rx_p rx_n nbias vcml vdd vss clk_rx
xline rx_p rx_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail iswing vcml vdd vss delay_line

* phase buffers
xb0 tap0_p tap0_n ph0_p ph0_n nbias vcml vdd vss phase_buf
xb1 tap1_p tap1_n ph1_p ph1_n nbias vcml vdd vss phase_buf
xb2 tap2_p tap2_n ph2_p ph2_n nbias vcml vdd vss phase_buf
xb3 tap3_p tap3_n ph3_p ph3_n nbias vcml vdd vss phase_buf
xb4 tap4_p tap4_n ph4_p ph4_n nbias vcml vdd vss phase_buf

* divider buffer on the receiver, off the taps
xbd rx_p rx_n div_p div_n nbias vcml vdd vss phase_buf

* lane input stages, lane 0 to 3
xi00 ph0_p ph0_n l0e0_p l0e0_n nbias vcml vdd vss pi_input
xi01 ph2_p ph2_n l0e1_p l0e1_n nbias vcml vdd vss pi_input
xi02 ph1_p ph1_n l0o0_p l0o0_n nbias vcml vdd vss pi_input
xi03 ph3_p ph3_n l0o1_p l0o1_n nbias vcml vdd vss pi_input
xi10 ph0_p ph0_n l1e0_p l1e0_n nbias vcml vdd vss pi_input
xi11 ph2_p ph2_n l1e1_p l1e1_n nbias vcml vdd vss pi_input
xi12 ph1_p ph1_n l1o0_p l1o0_n nbias vcml vdd vss pi_input
xi13 ph3_p ph3_n l1o1_p l1o1_n nbias vcml vdd vss pi_input
xi20 ph0_p ph0_n l2e0_p l2e0_n nbias vcml vdd vss pi_input
xi21 ph2_p ph2_n l2e1_p l2e1_n nbias vcml vdd vss pi_input
xi22 ph1_p ph1_n l2o0_p l2o0_n nbias vcml vdd vss pi_input
xi23 ph3_p ph3_n l2o1_p l2o1_n nbias vcml vdd vss pi_input
xi30 ph0_p ph0_n l3e0_p l3e0_n nbias vcml vdd vss pi_input
xi31 ph2_p ph2_n l3e1_p l3e1_n nbias vcml vdd vss pi_input
xi32 ph1_p ph1_n l3o0_p l3o0_n nbias vcml vdd vss pi_input
xi33 ph3_p ph3_n l3o1_p l3o1_n nbias vcml vdd vss pi_input

* lane dummies on b4
xi40 ph4_p ph4_n d40_p d40_n nbias vcml vdd vss pi_input
xi41 ph4_p ph4_n d41_p d41_n nbias vcml vdd vss pi_input
xi42 ph4_p ph4_n d42_p d42_n nbias vcml vdd vss pi_input
xi43 ph4_p ph4_n d43_p d43_n nbias vcml vdd vss pi_input

* detector inputs on b0, b4 and b2, as the design loads b1 and b3 for them
xpl0 ph0_p ph0_n dl0_p dl0_n nbias vcml vdd vss pi_input
xpl4 ph4_n ph4_p dl4_p dl4_n nbias vcml vdd vss pi_input
xpl2 ph2_p ph2_n dl2_p dl2_n nbias vcml vdd vss pi_input

* detector input loads on b1 and b3
xpl1 ph1_p ph1_n dl1_p dl1_n nbias vcml vdd vss pi_input
xpl3 ph3_p ph3_n dl3_p dl3_n nbias vcml vdd vss pi_input

* window ladder and bias; vctrl is held by the bench
xwin vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd vss vc_window
xbias iref band0 band1 vctrl v_lo v_ref itail iswing nbias vcml vdd vss tail_bias

* divider input in place of the chain, controller inputs held
xdl div_p div_n dd_p dd_n nbias vcml vdd vss pi_input
rclk clk_ctrl vss 1meg
rorder order_ok vss 1meg
rlost clock_lost vss 1meg
cdp div_p vss 10f
cdn div_n vss 10f
.ends line_block
