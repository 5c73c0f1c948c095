* Receive DLL top level

* Loop, phase buffers and interpolator input stages
.subckt dll_core ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n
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

* detector: b0 reference, b4 inverted feedback, b2 order sample
xpd ph0_p ph0_n ph4_n ph4_p ph2_p ph2_n pd_en late_p late_n early_p early_n order_ok nbias vcml vdd vss pd

* detector input loads on b1 and b3
xpl1 ph1_p ph1_n dl1_p dl1_n nbias vcml vdd vss pi_input
xpl3 ph3_p ph3_n dl3_p dl3_n nbias vcml vdd vss pi_input

* pump, window and bias
xcp late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd vss charge_pump
xwin vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd vss vc_window
xbias iref band0 band1 vctrl v_lo v_ref itail iswing nbias vcml vdd vss tail_bias

* divider chain and clock monitor
xd1 div_p div_n q1_p q1_n nbias vcml vdd vss div2_cml
xd2 q1_p q1_n q2_p q2_n nbias vcml vdd vss div2_cml
xd3 q2_p q2_n q3_p q3_n nbias vcml vdd vss div2_cml
xc2c q3_p q3_n ck_cmos nbias vcml vdd vss cml2cmos
xdiv ck_cmos rst_n clk_ctrl vdd vss div2_cmos
xmon ck_cmos div_p div_n clock_lost nbias vcml vdd vss clk_monitor
cdp div_p vss 10f
cdn div_n vss 10f
.ends dll_core

* Whole IP with the four lane interpolators
.subckt dll_top ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_even0 p0_even1 p0_even2 p0_even3 p0_odd0 p0_odd1 p0_odd2 p0_odd3
+ p0_weight0 p0_weight1 p0_weight2 p0_weight3 p0_weight4 p0_weight5 p0_weight6 p0_weight7
+ p0_weight8 p0_weight9 p0_weight10 p0_weight11 p0_weight12 p0_weight13 p0_weight14 p0_weight15
+ p1_even0 p1_even1 p1_even2 p1_even3 p1_odd0 p1_odd1 p1_odd2 p1_odd3
+ p1_weight0 p1_weight1 p1_weight2 p1_weight3 p1_weight4 p1_weight5 p1_weight6 p1_weight7
+ p1_weight8 p1_weight9 p1_weight10 p1_weight11 p1_weight12 p1_weight13 p1_weight14 p1_weight15
+ p2_even0 p2_even1 p2_even2 p2_even3 p2_odd0 p2_odd1 p2_odd2 p2_odd3
+ p2_weight0 p2_weight1 p2_weight2 p2_weight3 p2_weight4 p2_weight5 p2_weight6 p2_weight7
+ p2_weight8 p2_weight9 p2_weight10 p2_weight11 p2_weight12 p2_weight13 p2_weight14 p2_weight15
+ p3_even0 p3_even1 p3_even2 p3_even3 p3_odd0 p3_odd1 p3_odd2 p3_odd3
+ p3_weight0 p3_weight1 p3_weight2 p3_weight3 p3_weight4 p3_weight5 p3_weight6 p3_weight7
+ p3_weight8 p3_weight9 p3_weight10 p3_weight11 p3_weight12 p3_weight13 p3_weight14 p3_weight15
+ lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n
+ clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss
xcore ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ l0e0_p l0e0_n l0e1_p l0e1_n l0o0_p l0o0_n l0o1_p l0o1_n
+ l1e0_p l1e0_n l1e1_p l1e1_n l1o0_p l1o0_n l1o1_p l1o1_n
+ l2e0_p l2e0_n l2e1_p l2e1_n l2o0_p l2o0_n l2o1_p l2o1_n
+ l3e0_p l3e0_n l3e1_p l3e1_n l3o0_p l3o0_n l3o1_p l3o1_n
+ clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss dll_core
xpi0 l0e0_p l0e0_n l0e1_p l0e1_n l0o0_p l0o0_n l0o1_p l0o1_n
+ p0_even0 p0_even1 p0_even2 p0_even3 p0_odd0 p0_odd1 p0_odd2 p0_odd3
+ p0_weight0 p0_weight1 p0_weight2 p0_weight3 p0_weight4 p0_weight5 p0_weight6 p0_weight7
+ p0_weight8 p0_weight9 p0_weight10 p0_weight11 p0_weight12 p0_weight13 p0_weight14 p0_weight15
+ lane0_p lane0_n nbias vcml vdd vss pi
xpi1 l1e0_p l1e0_n l1e1_p l1e1_n l1o0_p l1o0_n l1o1_p l1o1_n
+ p1_even0 p1_even1 p1_even2 p1_even3 p1_odd0 p1_odd1 p1_odd2 p1_odd3
+ p1_weight0 p1_weight1 p1_weight2 p1_weight3 p1_weight4 p1_weight5 p1_weight6 p1_weight7
+ p1_weight8 p1_weight9 p1_weight10 p1_weight11 p1_weight12 p1_weight13 p1_weight14 p1_weight15
+ lane1_p lane1_n nbias vcml vdd vss pi
xpi2 l2e0_p l2e0_n l2e1_p l2e1_n l2o0_p l2o0_n l2o1_p l2o1_n
+ p2_even0 p2_even1 p2_even2 p2_even3 p2_odd0 p2_odd1 p2_odd2 p2_odd3
+ p2_weight0 p2_weight1 p2_weight2 p2_weight3 p2_weight4 p2_weight5 p2_weight6 p2_weight7
+ p2_weight8 p2_weight9 p2_weight10 p2_weight11 p2_weight12 p2_weight13 p2_weight14 p2_weight15
+ lane2_p lane2_n nbias vcml vdd vss pi
xpi3 l3e0_p l3e0_n l3e1_p l3e1_n l3o0_p l3o0_n l3o1_p l3o1_n
+ p3_even0 p3_even1 p3_even2 p3_even3 p3_odd0 p3_odd1 p3_odd2 p3_odd3
+ p3_weight0 p3_weight1 p3_weight2 p3_weight3 p3_weight4 p3_weight5 p3_weight6 p3_weight7
+ p3_weight8 p3_weight9 p3_weight10 p3_weight11 p3_weight12 p3_weight13 p3_weight14 p3_weight15
+ lane3_p lane3_n nbias vcml vdd vss pi
.ends dll_top
