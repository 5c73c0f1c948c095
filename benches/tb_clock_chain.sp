* Clock divider chain testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vcml=2.5
.temp 27
.option warn=1
.param SWSOA=1
.options method=trap chgtol=1e-16 abstol=1e-11
.include sg13g2_stdcell.spice
.include clock_source.inc
.include ../spice/clk_rx.sp
.include ../spice/phase_buf.sp
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/div2_cmos.sp
.include ../spice/clk_monitor.sp
.param fclk=2e9
.csparam fclk=2e9

* input of the line's tap 0 driver on the receiver
.subckt stage_input in_p in_n vcml vss
xq_p out_n in_p tail vss npn13G2 Nx=1
xq_n out_p in_n tail vss npn13G2 Nx=1
xr_p vcml out_p vss rppd w=0.5u l=1.3u
xr_n vcml out_n vss rppd w=0.5u l=1.3u
xr_tail tail vss vss rppd w=0.5u l=7.5u
cout_p out_p vss 20f
cout_n out_n vss 20f
.ends stage_input

* supplies and bias
vvcml vcml 0 {vcml}
vvdd vdd 0 {vdd}
iref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.5
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})

* per-block supply sense
vsense_rx vcml vcml_rx 0
vsense_bd vcml vcml_bd 0
vsense_div1 vcml vcml_div1 0
vsense_div2 vcml vcml_div2 0
vsense_div3 vcml vcml_div3 0
vsense_c2c vcml vcml_c2c 0
vsense_c2c_core vdd vdd_c2c 0
vsense_cmos vdd vdd_cmos 0
vsense_mon vcml vcml_mon 0
vsense_mon_core vdd vdd_mon 0

* clock path
xsource source_p source_n vcml clock_source freq={fclk}
vsense_ck_p source_p ck_p 0
vsense_ck_n source_n ck_n 0
xrx ck_p ck_n rx_p rx_n nbias vcml_rx vdd 0 clk_rx
xstage rx_p rx_n vcml 0 stage_input
xbd rx_p rx_n bd_p bd_n nbias vcml_bd vdd 0 phase_buf
xdiv1 bd_p bd_n div1_p div1_n nbias vcml_div1 vdd 0 div2_cml
xdiv2 div1_p div1_n div2_p div2_n nbias vcml_div2 vdd 0 div2_cml
xdiv3 div2_p div2_n div3_p div3_n nbias vcml_div3 vdd 0 div2_cml
xc2c div3_p div3_n ck_cmos nbias vcml_c2c vdd_c2c 0 cml2cmos
xcmos ck_cmos rst_n clk_ctrl vdd_cmos 0 div2_cmos
xmonitor ck_cmos bd_p bd_n clock_lost nbias vcml_mon vdd_mon 0 clk_monitor
cload clk_ctrl 0 50f

.control
set num_threads=1
foreach freq 2.0e9 1.5e9
  alterparam fclk = $freq
  reset
  let fnow = $freq
  let step = 1/fnow/100
  tran $&step 70n 0 $&step
  echo "clock chain at $freq Hz"

  * controller clock
  meas tran clk_a when v(clk_ctrl)=0.6 rise=2 td=25n
  meas tran clk_b when v(clk_ctrl)=0.6 rise=4 td=25n
  let f_clk_ctrl_mhz = 2/(clk_b - clk_a)/1e6
  print f_clk_ctrl_mhz

  * converter duty cycle
  meas tran c2c_rise when v(ck_cmos)=0.6 rise=1 td=30n
  meas tran c2c_fall when v(ck_cmos)=0.6 fall=1 td=30n
  meas tran c2c_next when v(ck_cmos)=0.6 rise=2 td=30n
  let c2c_period = c2c_next - c2c_rise
  let c2c_high = c2c_fall - c2c_rise
  if c2c_high < 0
    let c2c_high = c2c_high + c2c_period
  end
  let duty_pct = 100*c2c_high/c2c_period
  print duty_pct

  * controller clock duty cycle
  meas tran ctl_fall when v(clk_ctrl)=0.6 fall=1 td=30n
  meas tran ctl_rise when v(clk_ctrl)=0.6 rise=1 td=30n
  meas tran ctl_next when v(clk_ctrl)=0.6 rise=2 td=30n
  let ctl_high = ctl_fall - ctl_rise
  if ctl_high < 0
    let ctl_high = ctl_high + (ctl_next - ctl_rise)
  end
  let clk_ctrl_duty_pct = 100*ctl_high/(ctl_next - ctl_rise)
  print clk_ctrl_duty_pct

  * monitor must stay quiet
  meas tran lost_max max v(clock_lost) from=30n to=70n
  print lost_max

  * block power
  meas tran i_bd avg i(vsense_bd) from=30n to=70n
  meas tran i_div1 avg i(vsense_div1) from=30n to=70n
  meas tran i_div2 avg i(vsense_div2) from=30n to=70n
  meas tran i_div3 avg i(vsense_div3) from=30n to=70n
  meas tran i_c2c avg i(vsense_c2c) from=30n to=70n
  meas tran i_c2c_core avg i(vsense_c2c_core) from=30n to=70n
  meas tran i_cmos avg i(vsense_cmos) from=30n to=70n
  meas tran i_mon avg i(vsense_mon) from=30n to=70n
  meas tran i_mon_core avg i(vsense_mon_core) from=30n to=70n
  let vc = v(vcml)[0]
  let vd = v(vdd)[0]
  let rx_power = vc*i(vsense_rx) + v(ck_p)*i(vsense_ck_p) + v(ck_n)*i(vsense_ck_n)
  meas tran p_rx avg rx_power from=30n to=70n
  let clk_rx_mw = 1000*p_rx
  let phase_buf_mw = 1000*vc*i_bd
  let div2_cml_mw = 1000*vc*(i_div1 + i_div2 + i_div3)/3
  let cml2cmos_mw = 1000*(vc*i_c2c + vd*i_c2c_core)
  let div2_cmos_mw = 1000*vd*i_cmos
  let clk_monitor_mw = 1000*(vc*i_mon + vd*i_mon_core)
  print clk_rx_mw phase_buf_mw div2_cml_mw cml2cmos_mw div2_cmos_mw clk_monitor_mw
end
.endc
.end
