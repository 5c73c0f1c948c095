* Interpolator input stage capacitance bench

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/pi_input.sp
.include ../spice/pi.sp

.param vdd=1.2 vcml=2.5
.param SWSOA=1
.option warn=1
.options noopiter

* Supplies and bias
v_vcml vcml 0 {vcml}
v_vdd vdd 0 {vdd}
i_ref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.48

* Stage under test, biased at its crossing
v_in_p in_p 0 dc {vcml-0.15} ac 0.5
v_in_n in_n 0 dc {vcml-0.15} ac 0.5 180
x_dut in_p in_n ev0_p ev0_n nbias vcml vdd 0 pi_input

* Other phases held static
v_high high 0 {vcml}
v_low low 0 {vcml-0.3}
x_od0 high low od0_p od0_n nbias vcml vdd 0 pi_input
x_ev1 high low ev1_p ev1_n nbias vcml vdd 0 pi_input
x_od1 high low od1_p od1_n nbias vcml vdd 0 pi_input

* Interpolator core
v_code0 code0 0 dc 0
v_code1 code1 0 dc 0
v_code2 code2 0 dc 0
v_code3 code3 0 dc 0
v_code4 code4 0 dc 0
v_code5 code5 0 dc 0
v_code6 code6 0 dc 0
x_lane ev0_p ev0_n ev1_p ev1_n od0_p od0_n od1_p od1_n code0 code1 code2 code3 code4 code5 code6
+ lane_p lane_n nbias vcml vdd 0 pi
c_load_p lane_p 0 50f
c_load_n lane_n 0 50f

.control
set num_threads=1
let omega = 2*pi*2e9
let supply = 0

* Read the supply for the code levels
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all

* Selected, code 0 puts all sixteen units on ev0
echo "pi_input bench: ev0 selected, code 0"
ac lin 1 2e9 2e9
let cin_selected = -imag(i(v_in_p))/(omega*0.5)*1e15
set selected_text = "$&cin_selected"
echo "cin_selected_ff = $selected_text"
destroy all

* Half weight, code 8 splits the units between ev0 and od0
echo "pi_input bench: ev0 at half weight, code 8"
alter v_code3 dc = $supply_text
ac lin 1 2e9 2e9
let cin_half = -imag(i(v_in_p))/(omega*0.5)*1e15
set half_text = "$&cin_half"
echo "cin_half_ff = $half_text"
destroy all

* Unselected, code 32 moves the units to ev1 and od1
echo "pi_input bench: ev0 unselected, code 32"
alter v_code3 dc = 0
alter v_code5 dc = $supply_text
ac lin 1 2e9 2e9
let cin_unselected = -imag(i(v_in_p))/(omega*0.5)*1e15
set unselected_text = "$&cin_unselected"
echo "cin_unselected_ff = $unselected_text"
destroy all

* Compare the three states
let spread = abs($selected_text - $unselected_text)
let spread_half = abs($selected_text - $half_text)
if spread_half > spread
  let spread = spread_half
end
echo "cin_spread_ff = $&spread"
.endc

.end
