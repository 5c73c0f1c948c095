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
Xbias iref 0 0 vctrl v_lo v_ref itail nbias vcml vdd 0 tail_bias
Xload itail itail 0 0 sg13_lv_nmos w=40u l=1u

* integrator stand-in and test drive
XCint vctrl 0 cap_cmim w=25.82u l=25.82u
Rhold vctrl vforce 1
Vforce vforce 0 pwl(0 {0.49*vdd/1.2} 50n {0.49*vdd/1.2} 450n {0.51*vdd/1.2} 460n {0.69*vdd/1.2} 500n {0.69*vdd/1.2} 900n {0.71*vdd/1.2})

* controller clock and strobes
Vclk clk 0 pulse(0 {vdd} 4n 30p 30p 3.97n 8n)
Vpu pu 0 0
Vpd pd 0 0

Xdut vctrl clk pu pd cmp_hi cmp_lo v_lo v_ref nbias vdd 0 vc_window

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
tran 0.1n 900n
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

* preset up then down into the integrator
echo "tb_vc_window: preset settling"
alter Rhold = 1e12
alter @Vpu[pulse] = [ 0 $&vs 20n 30p 30p 10n 1 ]
alter @Vpd[pulse] = [ 0 $&vs 60n 30p 30p 10n 1 ]
tran 10p 100n
meas tran v_start find v(vctrl) at=19.9n
let target_up = v_start + 0.632*($lv_up - v_start)
meas tran t63_up when v(vctrl)=$&target_up cross=1 from=20n to=30n
meas tran v_end_up find v(vctrl) at=29.9n
meas tran v_rel_up find v(vctrl) at=40n
meas tran v_mid find v(vctrl) at=59.9n
let target_dn = v_mid + 0.632*($lv_dn - v_mid)
meas tran t63_dn when v(vctrl)=$&target_dn rise=1 from=60n to=70n
meas tran v_end_dn find v(vctrl) at=69.9n
meas tran v_rel_dn find v(vctrl) at=80n
let preset_tau_dn_ns = 1e9*(t63_dn - 60n)
let preset_tau_up_ns = 1e9*(t63_up - 20n)
let preset_error_dn_mv = 1e3*(v_end_dn - $lv_dn)
let preset_error_up_mv = 1e3*(v_end_up - $lv_up)
let injection_dn_fc = 1e15*1e-12*(v_rel_dn - v_end_dn)
let injection_up_fc = 1e15*1e-12*(v_rel_up - v_end_up)
print preset_tau_dn_ns
print preset_tau_up_ns
print preset_error_dn_mv
print preset_error_up_mv
print injection_dn_fc
print injection_up_fc
let supply_total_mw = $supply_ua*vs*1e-3
print supply_total_mw
if fail > 0
  echo "tb_vc_window: FAIL"
else
  echo "tb_vc_window: done"
end
.endc
.end
