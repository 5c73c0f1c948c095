* Interpolator input stage load bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param SWSOA=1
.option warn=1
.options noopiter

* supplies and bias
v_vcml vcml 0 {vcml}
v_vdd vdd 0 {vdd}
i_ref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.48

* stage under test, biased at its crossing
v_in_p in_p 0 dc {vcml-0.15} ac 0.5
v_in_n in_n 0 dc {vcml-0.15} ac 0.5 180
x_dut in_p in_n ev0_p ev0_n nbias vcml vdd 0 pi_input

* other phases held static
v_high high 0 {vcml}
v_low low 0 {vcml-0.3}
x_od0 high low od0_p od0_n nbias vcml vdd 0 pi_input
x_ev1 high low ev1_p ev1_n nbias vcml vdd 0 pi_input
x_od1 high low od1_p od1_n nbias vcml vdd 0 pi_input

* interpolator core with its output load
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

* Codes by the share of the bus on the pair of ev0 (pair 0) or of its complement (pair 4)
* 0, 4, 8 and 15 leave 16, 12, 8 and 1 units on pair 0, 120 and 112 put 8 units and the
* bleed alone on it as the next phase, 56 and 64 load pair 4, and 32 and 96 leave both
* pairs unselected.
let codes = vector(10)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 8
let codes[3] = 15
let codes[4] = 120
let codes[5] = 112
let codes[6] = 56
let codes[7] = 64
let codes[8] = 32
let codes[9] = 96
let count = length(codes)
let cin = vector(10)
let supply = 0
let level = 0
let code = 0
let cin_now = 0
let octant = 0
let chosen = 0
let margin = 0
let wrong_codes = 0

* read the supply for the code levels
op
let supply = v(vdd)
destroy all
setplot const
set supply_text = "$&supply"

* one small-signal run per code
let k = 0
while k < count
  let code = codes[k]
  let level = $supply_text*(floor(code/1) - 2*floor(code/2))
  alter v_code0 dc = $&level
  let level = $supply_text*(floor(code/2) - 2*floor(code/4))
  alter v_code1 dc = $&level
  let level = $supply_text*(floor(code/4) - 2*floor(code/8))
  alter v_code2 dc = $&level
  let level = $supply_text*(floor(code/8) - 2*floor(code/16))
  alter v_code3 dc = $&level
  let level = $supply_text*(floor(code/16) - 2*floor(code/32))
  alter v_code4 dc = $&level
  let level = $supply_text*(floor(code/32) - 2*floor(code/64))
  alter v_code5 dc = $&level
  let level = $supply_text*(floor(code/64) - 2*floor(code/128))
  alter v_code6 dc = $&level

  * Check that the code's octant line is the one clearly high
  op
  let lines = vector(8)
  let lines[0] = v(x_lane.select0)
  let lines[1] = v(x_lane.select1)
  let lines[2] = v(x_lane.select2)
  let lines[3] = v(x_lane.select3)
  let lines[4] = v(x_lane.select4)
  let lines[5] = v(x_lane.select5)
  let lines[6] = v(x_lane.select6)
  let lines[7] = v(x_lane.select7)
  let octant = floor(code/16)
  let chosen = lines[octant]
  let lines[octant] = 0
  let margin = chosen - vecmax(lines)
  destroy all
  setplot const
  if margin < 0.2
    echo "pi_input bench: code $&code does not select its octant line"
    let wrong_codes = wrong_codes + 1
  end

  let cin_now = 0
  ac lin 1 2e9 2e9
  let cin_now = -imag(i(v_in_p))/(omega*0.5)*1e15
  let cin[k] = cin_now
  echo "pi_input bench: code $&code, input capacitance $&cin_now fF"
  destroy all
  setplot const
  let k = k + 1
end

* Take the spread only from applied codes and plausible capacitances
let cin_min = vecmin(cin)
let cin_spread = vecmax(cin) - cin_min
if wrong_codes > 0
  echo "cin_spread_ff = none, $&wrong_codes codes were not applied"
else
  if cin_min > 1
    echo "cin_spread_ff = $&cin_spread"
  else
    echo "cin_spread_ff = none, an input capacitance of $&cin_min fF is not plausible"
  end
end

* report the run's elapsed time for the CPU account
rusage
.endc

.end
