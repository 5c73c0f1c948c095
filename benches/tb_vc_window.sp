* vc_window testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/vc_window.sp
.include ../spice/tail_bias.sp
.param vdd=1.2
.temp 27
.options method=trap
.option warn=1
.param SWSOA=1

* supplies and bias
Vvdd vdd 0 {vdd}
Vvcml vcml 0 2.5
Iiref vdd iref 50u

* nbias and loads from the real bias block
Xbias iref 0 0 vctrl v_lo v_ref itail iswing nbias vcml vdd 0 tail_bias
Xswing_load iswing iswing 0 0 sg13_lv_nmos w=10u l=1u ng=2
Xload itail itail 0 0 sg13_lv_nmos w=40u l=1u

* integrator stand-in and test drive
XCint vctrl 0 cap_cmim w=25.82u l=25.82u
Rhold vctrl vhold 1
Shold vhold vforce hold 0 hold_switch
.model hold_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12
Vhold hold 0 pwl(0 1.2 1 1.2)
Vforce vforce 0 pwl(0 {0.49*vdd/1.2} 50n {0.49*vdd/1.2} 450n {0.51*vdd/1.2} 460n {0.69*vdd/1.2} 500n {0.69*vdd/1.2} 900n {0.71*vdd/1.2})

* controller clock and strobes
Vclk clk 0 pulse(0 {vdd} 4n 30p 30p 3.97n 8n)
Vpu pu 0 pwl(0 0 1 0)
Vpd pd 0 pwl(0 0 1 0)

Xdut vctrl clk pu pd cmp_hi cmp_lo v_lo v_ref nbias vdd 0 vc_window

* The deck checks its own figures. Check the log for rating excesses with python3 -m dll.soa LOG.
.control
set num_threads=1
let fail = 0
let vs = @Vvdd[dc]

* ladder and leakage
echo "tb_vc_window: operating point"
alter Vforce dc = 0.45*vs/1.2
op
let ladder_v_ref = v(v_ref)
let ladder_v_lo = v(v_lo)
let ladder_v_up = v(xdut.v_up)
let ladder_v_dn = v(xdut.v_dn)
let ladder_v_hi = v(xdut.v_hi)
let x_up = (ladder_v_up - ladder_v_lo)/(ladder_v_hi - ladder_v_lo)
let x_dn = (ladder_v_dn - ladder_v_lo)/(ladder_v_hi - ladder_v_lo)
let leak_low_na = 1e9*i(Vforce)
let supply_total_ua = -1e6*i(Vvdd)
print ladder_v_ref
print ladder_v_lo
print ladder_v_up
print ladder_v_dn
print ladder_v_hi
print x_up
print x_dn
print leak_low_na
set lv_lo = $&ladder_v_lo
set lv_up = $&ladder_v_up
set lv_dn = $&ladder_v_dn
set lv_hi = $&ladder_v_hi
set supply_ua = $&supply_total_ua
alter Vforce dc = 0.75*vs/1.2
op
let leak_high_na = 1e9*i(Vforce)
print leak_high_na

* thresholds on a slow ramp
echo "tb_vc_window: threshold ramps, 0.05 mV/ns"
* The 30 ps clock edges need 10 ps steps. At 0.1 ns and at 20 ps the flip-flops' internal nodes overshot the
* rails by up to 0.13 V, which the kit models report as rating excesses.
tran 0.1n 900n 0 10p
let thr_hi = -1
let thr_lo = -1
let thr_hi_sampled = -1
meas tran t_hi when v(xdut.h_o2)=0.6 rise=1
meas tran t_lo when v(xdut.l_o2)=0.6 fall=1
meas tran thr_hi find v(vctrl) at=t_hi
meas tran thr_lo find v(vctrl) at=t_lo
meas tran tq_hi when v(cmp_hi)=0.6 rise=1
meas tran tq_lo when v(cmp_lo)=0.6 fall=1
meas tran thr_hi_sampled find v(vctrl) at=tq_hi
meas tran thr_lo_sampled find v(vctrl) at=tq_lo
let offset_hi_mv = 1e3*(thr_hi - $lv_hi)
let offset_lo_mv = 1e3*(thr_lo - $lv_lo)
print thr_hi
print thr_lo
print offset_hi_mv
print offset_lo_mv
print thr_hi_sampled
print thr_lo_sampled
if thr_hi < 0 or thr_lo < 0 or thr_hi_sampled < 0
  echo "tb_vc_window: FAIL threshold not found"
  let fail = 1
end

* presets into the integrator, each for one clk_ctrl period at 2.0 GHz
* Both strobes from V_hi at 20 ns (cold start), preset_dn alone from there at 60 ns (hop down), preset_up alone
* from V_hi at 140 ns (hop up). Shold holds vctrl at V_hi until 10 ns and from 130 to 135 ns. Each preset is read
* 0.1 ns before its strobes fall and 10 ns later.
echo "tb_vc_window: presets"
alter @Vforce[pwl] = [ 0 $lv_hi 1 $lv_hi ]
alter @Vhold[pwl] = [ 0 1.2 10n 1.2 10.03n 0 130n 0 130.03n 1.2 135n 1.2 135.03n 0 ]
alter @Vpu[pwl] = [ 0 0 20n 0 20.03n $&vs 28n $&vs 28.03n 0 140n 0 140.03n $&vs 148n $&vs 148.03n 0 ]
alter @Vpd[pwl] = [ 0 0 20n 0 20.03n $&vs 28n $&vs 28.03n 0 60n 0 60.03n $&vs 68n $&vs 68.03n 0 ]
tran 10p 170n 0 10p
let tap_lo = v(v_lo)
let tap_up = v(xdut.v_up)
let tap_dn = v(xdut.v_dn)
let error_lo = v(vctrl) - tap_lo
let error_dn = v(vctrl) - tap_dn
let error_up = v(vctrl) - tap_up
let input_lo = v(xdut.buf_in) - v(xdut.p_lo)
let input_dn = v(xdut.buf_in) - tap_dn
let input_up = v(xdut.buf_in) - tap_up
let tap_error_lo_mv = 1
let tap_error_dn_mv = 1
let tap_error_up_mv = 1
let tap_error_rest_mv = 1
let preset_error_lo = 1
let preset_error_dn = 1
let preset_error_up = 1
let t63_lo = -1
let t63_dn = -1
let t63_up = -1
meas tran tap_error_lo_mv find input_lo at=27.9n
meas tran tap_error_dn_mv find input_dn at=67.9n
meas tran tap_error_up_mv find input_up at=147.9n
meas tran tap_error_rest_mv find input_up at=100n
meas tran preset_error_lo find error_lo at=27.9n
meas tran preset_error_dn find error_dn at=67.9n
meas tran preset_error_up find error_up at=147.9n
meas tran v_end_lo find v(vctrl) at=27.9n
meas tran v_end_dn find v(vctrl) at=67.9n
meas tran v_end_up find v(vctrl) at=147.9n
meas tran v_rel_lo find v(vctrl) at=38n
meas tran v_rel_dn find v(vctrl) at=78n
meas tran v_rel_up find v(vctrl) at=158n
meas tran v_start_dn find v(vctrl) at=59.9n
let target_lo = $lv_hi + 0.632*($lv_lo - $lv_hi)
let target_dn = v_start_dn + 0.632*($lv_dn - v_start_dn)
let target_up = $lv_hi + 0.632*($lv_up - $lv_hi)
meas tran t63_lo when v(vctrl)=$&target_lo fall=1 from=20n to=28n
meas tran t63_dn when v(vctrl)=$&target_dn rise=1 from=60n to=68n
meas tran t63_up when v(vctrl)=$&target_up fall=1 from=140n to=148n
meas tran under_lo min error_lo from=20n to=28n
meas tran under_up min error_up from=140n to=148n
meas tran over_dn max error_dn from=60n to=68n
let tap_error_lo_mv = 1e3*tap_error_lo_mv
let tap_error_dn_mv = 1e3*tap_error_dn_mv
let tap_error_up_mv = 1e3*tap_error_up_mv
let tap_error_rest_mv = 1e3*tap_error_rest_mv
let preset_error_lo_mv = 1e3*preset_error_lo
let preset_error_dn_mv = 1e3*preset_error_dn
let preset_error_up_mv = 1e3*preset_error_up
let preset_tau_lo_ns = 1e9*(t63_lo - 20n)
let preset_tau_dn_ns = 1e9*(t63_dn - 60n)
let preset_tau_up_ns = 1e9*(t63_up - 140n)
let undershoot_lo_mv = 1e3*under_lo
let undershoot_up_mv = 1e3*under_up
let overshoot_dn_mv = 1e3*over_dn
let injection_lo_fc = 1e15*1e-12*(v_rel_lo - v_end_lo)
let injection_dn_fc = 1e15*1e-12*(v_rel_dn - v_end_dn)
let injection_up_fc = 1e15*1e-12*(v_rel_up - v_end_up)
print tap_error_lo_mv tap_error_dn_mv tap_error_up_mv tap_error_rest_mv
print preset_error_lo_mv preset_error_dn_mv preset_error_up_mv
print preset_tau_lo_ns preset_tau_dn_ns preset_tau_up_ns
print undershoot_lo_mv overshoot_dn_mv undershoot_up_mv
print injection_lo_fc injection_dn_fc injection_up_fc
if abs(tap_error_lo_mv) > 1 or abs(tap_error_dn_mv) > 1 or abs(tap_error_up_mv) > 1 or abs(tap_error_rest_mv) > 1
  echo "tb_vc_window: FAIL the buffer input is not on its tap"
  let fail = 1
end
if abs(preset_error_lo_mv) > 5 or abs(preset_error_dn_mv) > 5 or abs(preset_error_up_mv) > 5
  echo "tb_vc_window: FAIL a preset ends more than 5 mV from its tap"
  let fail = 1
end
if t63_lo < 0 or t63_dn < 0 or t63_up < 0
  echo "tb_vc_window: FAIL a preset time constant was not found"
  let fail = 1
end
let supply_total_mw = $supply_ua*vs*1e-3
print supply_total_mw
if fail > 0
  echo "tb_vc_window: FAIL"
else
  echo "tb_vc_window: done"
end
.endc
.end
