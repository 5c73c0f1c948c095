* Phase detector and charge pump transient
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option warn=1
.param SWSOA=1
.param vdd=1.2 vcml=2.5
.param period=500p skew=20p
.include ../spice/pd.sp
.include ../spice/charge_pump.sp

* supplies, one source per block
* Ramp every supply from zero because the operating point of the whole deck does not converge.
* Bring vdd up ahead of vcml so no follower sees more than 1.6 V on the way.
vcml_bench vcml_bench 0 {vcml}
vcml_pd vcml_pd 0 {vcml}
vcml_pump vcml_pump 0 {vcml}
vdd_bench vdd_bench 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
iref vdd_bench nbias 50u
* Start nbias below its working point because 50 uA needs tens of ns to charge the tail gates
* and the supply ramp kicks it up by about 80 mV through the tail drains.

xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u

* one CML stage per clock so the edges are real
.subckt clock_stage in_p in_n out_p out_n nbias vcml vdd
xr_load_p vcml out_p 0 rppd w=1u l=5.4u
xr_load_n vcml out_n 0 rppd w=1u l=5.4u
xq_pair_p out_n in_p pair 0 npn13G2 Nx=1
xq_pair_n out_p in_n pair 0 npn13G2 Nx=1
xq_cascode pair vdd tail 0 npn13G2 Nx=1
xm_tail tail nbias 0 0 sg13_lv_nmos w=20u l=1u ng=4
c_wire_p out_p 0 20f
c_wire_n out_n 0 20f
.ends clock_stage

* 50 ohm clock sources, 30 ps edges
vref_p ref_source_p vcml_bench pulse(-0.3 0 500p 30p 30p {period/2-30p} {period})
vref_n ref_source_n vcml_bench pulse(0 -0.3 500p 30p 30p {period/2-30p} {period})
vsmp_p smp_source_p vcml_bench pulse(-0.3 0 {500p+period/4} 30p 30p {period/2-30p} {period})
vsmp_n smp_source_n vcml_bench pulse(0 -0.3 {500p+period/4} 30p 30p {period/2-30p} {period})
r_ref_p ref_source_p ref_in_p 50
r_ref_n ref_source_n ref_in_n 50
r_smp_p smp_source_p smp_in_p 50
r_smp_n smp_source_n smp_in_n 50

* controls
ven pd_en 0 pwl(0 0 1.7n 0 1.75n {vdd})
vhold pd_hold 0 0

* case zero
vfb_zero_p fb_zero_source_p vcml_bench pulse(-0.3 0 500p 30p 30p {period/2-30p} {period})
vfb_zero_n fb_zero_source_n vcml_bench pulse(0 -0.3 500p 30p 30p {period/2-30p} {period})
r_fb_zero_p fb_zero_source_p fb_zero_in_p 50
r_fb_zero_n fb_zero_source_n fb_zero_in_n 50
x_ref_stage_zero ref_in_p ref_in_n ref_zero_p ref_zero_n nbias vcml_bench vdd_bench clock_stage
x_fb_stage_zero fb_zero_in_p fb_zero_in_n fb_zero_p fb_zero_n nbias vcml_bench vdd_bench clock_stage
x_smp_stage_zero smp_in_p smp_in_n smp_zero_p smp_zero_n nbias vcml_bench vdd_bench clock_stage
xpd_zero ref_zero_p ref_zero_n fb_zero_p fb_zero_n smp_zero_p smp_zero_n pd_en late_zero_p late_zero_n early_zero_p early_zero_n order_ok nbias vcml_pd vdd_pd 0 pd
xpump_zero late_zero_p late_zero_n early_zero_p early_zero_n pd_hold vctrl_zero nbias vcml_pump vdd_pump 0 charge_pump
vctrl_zero vctrl_zero 0 0.6

* case late
vfb_late_p fb_late_source_p vcml_bench pulse(-0.3 0 {500p+skew} 30p 30p {period/2-30p} {period})
vfb_late_n fb_late_source_n vcml_bench pulse(0 -0.3 {500p+skew} 30p 30p {period/2-30p} {period})
r_fb_late_p fb_late_source_p fb_late_in_p 50
r_fb_late_n fb_late_source_n fb_late_in_n 50
x_ref_stage_late ref_in_p ref_in_n ref_late_p ref_late_n nbias vcml_bench vdd_bench clock_stage
x_fb_stage_late fb_late_in_p fb_late_in_n fb_late_p fb_late_n nbias vcml_bench vdd_bench clock_stage
x_smp_stage_late smp_in_p smp_in_n smp_late_p smp_late_n nbias vcml_bench vdd_bench clock_stage
xpd_late ref_late_p ref_late_n fb_late_p fb_late_n smp_late_p smp_late_n pd_en late_late_p late_late_n early_late_p early_late_n order_late nbias vcml_bench vdd_bench 0 pd
xpump_late late_late_p late_late_n early_late_p early_late_n pd_hold vctrl_late nbias vcml_bench vdd_bench 0 charge_pump

* case early
vfb_early_p fb_early_source_p vcml_bench pulse(-0.3 0 {500p-skew} 30p 30p {period/2-30p} {period})
vfb_early_n fb_early_source_n vcml_bench pulse(0 -0.3 {500p-skew} 30p 30p {period/2-30p} {period})
r_fb_early_p fb_early_source_p fb_early_in_p 50
r_fb_early_n fb_early_source_n fb_early_in_n 50
x_ref_stage_early ref_in_p ref_in_n ref_early_p ref_early_n nbias vcml_bench vdd_bench clock_stage
x_fb_stage_early fb_early_in_p fb_early_in_n fb_early_p fb_early_n nbias vcml_bench vdd_bench clock_stage
x_smp_stage_early smp_in_p smp_in_n smp_early_p smp_early_n nbias vcml_bench vdd_bench clock_stage
xpd_early ref_early_p ref_early_n fb_early_p fb_early_n smp_early_p smp_early_n pd_en late_early_p late_early_n early_early_p early_early_n order_early nbias vcml_bench vdd_bench 0 pd
xpump_early late_early_p late_early_n early_early_p early_early_n pd_hold vctrl_early nbias vcml_bench vdd_bench 0 charge_pump

* Hold vctrl_zero with a source so its current gives the net charge, and start the others at 0.6 V.
.ic v(vctrl_late)=0.6 v(vctrl_early)=0.6
.nodeset v(nbias)=0.48

.options method=trap reltol=1e-3 abstol=1e-11 chgtol=1e-16 gmin=1e-10
.control
set num_threads=1
let fails = 0

echo "tb_pd_cp: three cases, zero error held, feedback 20 ps late and 20 ps early"
tran 1p 16.1n 0 5p

* lock pulses and net charge at zero error
let late = v(late_zero_p) - v(late_zero_n)
let early = v(early_zero_p) - v(early_zero_n)
let late_on = late gt 0
let early_on = early gt 0
meas tran late_duty avg late_on from=5.95n to=15.95n
meas tran early_duty avg early_on from=5.95n to=15.95n
meas tran q_held integ i(vctrl_zero) from=5.95n to=15.95n
meas tran nbias_start find v(nbias) at=5.95n
meas tran nbias_end find v(nbias) at=15.95n
let late_width_ps = 500 * late_duty
let early_width_ps = 500 * early_duty
let t_rst_ps = (late_width_ps + early_width_ps) / 2
let q_net_fc = 1e15 * q_held / 20
let static_offset_ps = 1e12 * (q_held / 20) / 175e-6
if late_duty < 0.02 | early_duty < 0.02
  echo "tb_pd_cp: lock pulses missing"
  let fails = fails + 1
end

* order flag with smp a quarter period after ref
meas tran order_level find v(order_ok) at=15.9n
if order_level < 0.6
  echo "tb_pd_cp: order_ok low with the right phase order"
  let fails = fails + 1
end

* power of the zero-error pair
meas tran i_vcml_pd avg i(vcml_pd) from=5.95n to=15.95n
meas tran i_vdd_pd avg i(vdd_pd) from=5.95n to=15.95n
meas tran i_vcml_pump avg i(vcml_pump) from=5.95n to=15.95n
meas tran i_vdd_pump avg i(vdd_pump) from=5.95n to=15.95n
meas tran vcml_level find v(vcml_pd) at=15.9n
meas tran vdd_level find v(vdd_pd) at=15.9n
let p_pd_vcml_mw = -1e3 * i_vcml_pd * vcml_level
let p_pd_vdd_mw = -1e3 * i_vdd_pd * vdd_level
let p_pump_vcml_mw = -1e3 * i_vcml_pump * vcml_level
let p_pump_vdd_mw = -1e3 * i_vdd_pump * vdd_level

* correction over 20 cycles
meas tran late_start find v(vctrl_late) at=5.95n
meas tran late_end find v(vctrl_late) at=15.95n
meas tran early_start find v(vctrl_early) at=5.95n
meas tran early_end find v(vctrl_early) at=15.95n
let dv_late_mv = 1e3 * (late_end - late_start)
let dv_early_mv = 1e3 * (early_end - early_start)
if dv_late_mv >= 0 | dv_early_mv <= 0
  echo "tb_pd_cp: wrong correction sign"
  let fails = fails + 1
end

print p_pd_vcml_mw p_pd_vdd_mw p_pump_vcml_mw p_pump_vdd_mw nbias_start nbias_end order_level
print late_width_ps early_width_ps q_net_fc
let late_fall_mv = -dv_late_mv
let early_rise_mv = dv_early_mv
print dv_late_mv dv_early_mv t_rst_ps static_offset_ps late_fall_mv early_rise_mv
if fails > 0
  quit 1
end
.endc
.end
