* Charge pump currents and capacitance on vctrl
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcml=2.5 sink=0 idle=0
.include ../spice/charge_pump.sp

* supplies and bias
vcml vcml 0 {vcml}
vdd vdd 0 {vdd}
iref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u

* inputs, early asserted unless sink=1 or idle=1
vlate_p late_p 0 {vcml-0.3+0.3*sink}
vlate_n late_n 0 {vcml-0.3*sink}
vearly_p early_p 0 {vcml-0.3*(sink+idle)}
vearly_n early_n 0 {vcml-0.3+0.3*(sink+idle)}
vhold pd_hold 0 0
* vctrl follows vdd, 50 mV beyond the window at both ends (x from -0.25 to 1.25)
vx x 0 0.5
bctrl vset 0 v = v(vdd) * (0.5 + 0.2 * v(x)) / 1.2
vctrl vctrl vset 0
xpump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump

* idle copy for the capacitance on vctrl, its DC level held through a 1 H choke
* A resistor feed would let the port's few nA of leakage carry the node off its level.
vidle idle 0 {vcml-0.3}
vx_ac x_ac 0 0.5
bforce force 0 v = v(vdd) * (0.5 + 0.2 * v(x_ac)) / 1.2
lchoke force vctrl_ac 1
iac 0 vctrl_ac dc 0 ac 1
xpump_ac idle vcml idle vcml pd_hold vctrl_ac nbias vcml vdd 0 charge_pump

.control
set num_threads=1
echo "tb_pump_dc: source sweep"
dc vx -0.25 1.25 0.05
let i_src = i(vctrl)
echo "tb_pump_dc: sink sweep"
alterparam sink=1
reset
dc vx -0.25 1.25 0.05
let i_snk = -i(vctrl)
let i_src2 = dc1.i_src
let mean = (i_src2 + i_snk) / 2
let mismatch = 100 * abs(i_src2 - i_snk) / abs(mean)
let i_src_min_ua = 1e6 * vecmin(i_src2)
let i_src_max_ua = 1e6 * vecmax(i_src2)
let i_snk_min_ua = 1e6 * vecmin(i_snk)
let i_snk_max_ua = 1e6 * vecmax(i_snk)
let mismatch_max_pct = vecmax(mismatch)
let src_ref = i_src2[15]
let snk_ref = i_snk[15]
set src_ref = "$&src_ref"
set snk_ref = "$&snk_ref"
if length(i_snk) <> 31
  echo "tb_pump_dc: sweep incomplete"
  quit 1
end
print i_src_min_ua i_src_max_ua i_snk_min_ua i_snk_max_ua mismatch_max_pct
* Each reading starts with no plot left, so a failed AC run leaves no value to print.
echo "tb_pump_dc: capacitance on vctrl at 20 MHz, V_lo, mid-window and V_hi"
set readings = ( )
foreach x 0 0.5 1
  alter vx_ac dc = $x
  destroy all
  ac lin 1 20e6 20e6
  let c_vctrl_pf = 1e12 * imag(1 / v(vctrl_ac)) / (2 * pi * real(frequency))
  print c_vctrl_pf
  set readings = ( $readings "$&c_vctrl_pf" )
end
compose readings values $readings
if length(readings) <> 3
  echo "tb_pump_dc: a capacitance reading failed"
  quit 1
end
alter vx_ac dc = 0.5

* The model's temperature ramp holds the pump at the corner's temperature, so the deck prints how far the pump
* current and the idle pump's leakage move from -40 to 125 C. Each op leaves its own plot current, so the
* readings travel as variables.
echo "tb_pump_dc: pump current and idle leakage at -40 and 125 C, mid-window"
set changes = ( )
set leaks = ( )
foreach t -40 125
  alterparam sink=0
  alterparam idle=0
  reset
  option temp=$t
  op
  let change = 100 * abs(i(vctrl) / $src_ref - 1)
  set changes = ( $changes "$&change" )
  alterparam sink=1
  reset
  option temp=$t
  op
  let change = 100 * abs(-i(vctrl) / $snk_ref - 1)
  set changes = ( $changes "$&change" )
  alterparam sink=0
  alterparam idle=1
  reset
  option temp=$t
  op
  let leak = 1e9 * abs(i(vctrl))
  set leaks = ( $leaks "$&leak" )
end
compose changes values $changes
compose leaks values $leaks
if length(changes) <> 4
  echo "tb_pump_dc: temperature runs incomplete"
  quit 1
end
let pump_temp_pct = vecmax(changes)
let leak_hot_na = vecmax(leaks)
print pump_temp_pct leak_hot_na

* report the run's elapsed time for the CPU account
rusage
.endc
.end
