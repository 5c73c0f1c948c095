* tail_bias testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/vc_window.sp
.include ../spice/tail_bias.sp
.include ../spice/delay_line.sp
.options method=trap
.option warn=1
.param SWSOA=1
.param vlo={0.5*vdd/1.2} vhi={0.7*vdd/1.2}

* supplies and bias
Vvdd vdd 0 {vdd}
Vvcml vcml 0 {vcml}
Iiref vdd iref 50u

* ladder taps from the real window block
Xwindow vctrl 0 0 0 cmp_hi cmp_lo v_lo v_ref nbias vdd 0 vc_window

* control voltage and band sequence, 150 ns per state
Vctrl vctrl 0 pwl(0 {vlo} 150n {vlo} 151n {vhi} 450n {vhi} 451n {vlo} 750n {vlo} 751n {vhi} 1050n {vhi} 1051n {vlo}) ac 1
Vb0 band0 0 pwl(0 0 300n 0 300.03n {vdd} 900n {vdd} 900.03n 0)
Vb1 band1 0 pwl(0 0 600n 0 600.03n {vdd})

* bias and the delay line it feeds, clock held at its crossing
Xbias iref band0 band1 vctrl v_lo v_ref itail iswing nbias vcml vdd 0 tail_bias
Vitail itail itail_load 0
Vline_p line_p 0 {vcml-0.15}
Vline_n line_n 0 {vcml-0.15}
Xline line_p line_n t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n itail_load iswing vcml vdd 0 delay_line
* The control part retries from other replica gate levels when the operating point fails.
.param gate_seed=1.7
.nodeset v(itail_load)=0.6 v(xline.cascode_base)=1.1 v(xline.load_gate)={gate_seed} v(xline.mirror_gate)={gate_seed}

.control
set num_threads=1
let vs = @Vvdd[dc]
let failures = 0
let beta_band0 = 0

let seeds = vector(4)
let seeds[0] = 1.7
let seeds[1] = 1.45
let seeds[2] = 1.95
let seeds[3] = 1.2
let seed = 0
let gate_level = -1
let attempt = 0

* static power at band 0, x = 0, from another replica gate seed if the operating point fails
echo "tb_tail_bias: operating point"
while attempt < 4
  let seed = seeds[$&attempt]
  alterparam gate_seed = $&seed
  reset
  op
  let gate_level = -1
  let gate_level = v(xline.load_gate)
  if gate_level > 0
    break
  end
  let attempt = attempt + 1
end
if attempt > 3
  echo "tb_tail_bias: FAIL, no operating point"
  quit 1
end
let supply_mw = -1e3*vs*i(Vvdd)
let itail_op = i(Vitail)
let power_vdd_mw = supply_mw - 1e3*vs*itail_op
print power_vdd_mw
print itail_op

* band sequence
echo "tb_tail_bias: band sequence"
tran 0.05n 1200n
let itail_band0_x0 = -1
let itail_band0_x1 = -1
let itail_band1_x1 = -1
let itail_band1_x0 = -1
let itail_band2_x0 = -1
let itail_band2_x1 = -1
let itail_band3_x1 = -1
let itail_band3_x0 = -1
meas tran itail_band0_x0 find i(Vitail) at=149n
meas tran itail_band0_x1 find i(Vitail) at=299n
meas tran itail_band1_x1 find i(Vitail) at=449n
meas tran itail_band1_x0 find i(Vitail) at=599n
meas tran itail_band2_x0 find i(Vitail) at=749n
meas tran itail_band2_x1 find i(Vitail) at=899n
meas tran itail_band3_x1 find i(Vitail) at=1049n
meas tran itail_band3_x0 find i(Vitail) at=1199n
if (itail_band0_x0 <= 0) | (itail_band0_x1 <= 0) | (itail_band1_x1 <= 0) | (itail_band1_x0 <= 0)
  let failures = failures + 1
end
if (itail_band2_x0 <= 0) | (itail_band2_x1 <= 0) | (itail_band3_x1 <= 0) | (itail_band3_x0 <= 0)
  let failures = failures + 1
end
let beta_band0 = 1 - itail_band0_x1/itail_band0_x0
let beta_band1 = 1 - itail_band1_x1/itail_band1_x0
let beta_band2 = 1 - itail_band2_x1/itail_band2_x0
let beta_band3 = 1 - itail_band3_x1/itail_band3_x0
let r_01 = itail_band1_x0/itail_band0_x0
let r_12 = itail_band2_x0/itail_band1_x0
let r_23 = itail_band3_x0/itail_band2_x0
let r_mean = (itail_band3_x0/itail_band0_x0)^(1/3)
print beta_band0
print beta_band1
print beta_band2
print beta_band3
print r_01
print r_12
print r_23
print r_mean

* hop continuity, I(k+1)(1 - beta x_up) against I(k)(1 - beta), x_up = 0.15
let hop_01_pct = 100*(itail_band1_x0*(1 - 0.15*beta_band1)/itail_band0_x1 - 1)
let hop_12_pct = 100*(itail_band2_x0*(1 - 0.15*beta_band2)/itail_band1_x1 - 1)
let hop_23_pct = 100*(itail_band3_x0*(1 - 0.15*beta_band3)/itail_band2_x1 - 1)
print hop_01_pct
print hop_12_pct
print hop_23_pct

* band step shaping, band 0 to 1 at x = 1
let i_from = itail_band0_x1
let i_to = itail_band1_x1
let i_63 = i_from + 0.632*(i_to - i_from)
let t63_band = -1
meas tran t63_band when i(Vitail)=$&i_63 fall=1 from=300n to=440n
if t63_band < 0
  let failures = failures + 1
end
let band_step_tau_ns = 1e9*(t63_band - 300n)
print band_step_tau_ns

* step response on vctrl, x = 0 to 1 in band 0
let i_min_step = -1
meas tran i_min_step min i(Vitail) from=150n to=200n
if i_min_step <= 0
  let failures = failures + 1
end
let undershoot_pct = 100*(itail_band0_x1 - i_min_step)/(itail_band0_x0 - itail_band0_x1)
print undershoot_pct

* small-signal bandwidth, band 0 at mid window
echo "tb_tail_bias: bandwidth"
alter Vctrl dc = 0.6*vs/1.2
ac dec 40 1e5 1e10
let gain = abs(i(Vitail))
let gain_db = db(gain/gain[0])
let bandwidth_hz = -1
let peaking_db = -1
meas ac bandwidth_hz when gain_db=-3 fall=1
meas ac peaking_db max gain_db
if (bandwidth_hz < 0) | (peaking_db < 0)
  let failures = failures + 1
end
print bandwidth_hz
print peaking_db

if failures > 0
  echo "tb_tail_bias: FAIL, $&failures failed measurements"
  quit 1
end
if (beta_band0 < 0.2) | (beta_band0 > 0.3) | (bandwidth_hz < 2e8)
  echo "tb_tail_bias: FAIL"
  quit 1
end
echo "tb_tail_bias: done"
quit 0
.endc
.end
