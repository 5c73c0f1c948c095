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
v_even0 even0 0 dc 0
v_even1 even1 0 dc 0
v_even2 even2 0 dc 0
v_even3 even3 0 dc 0
v_odd0 odd0 0 dc 0
v_odd1 odd1 0 dc 0
v_odd2 odd2 0 dc 0
v_odd3 odd3 0 dc 0
v_weight0 weight0 0 dc 0
v_weight1 weight1 0 dc 0
v_weight2 weight2 0 dc 0
v_weight3 weight3 0 dc 0
v_weight4 weight4 0 dc 0
v_weight5 weight5 0 dc 0
v_weight6 weight6 0 dc 0
v_weight7 weight7 0 dc 0
v_weight8 weight8 0 dc 0
v_weight9 weight9 0 dc 0
v_weight10 weight10 0 dc 0
v_weight11 weight11 0 dc 0
v_weight12 weight12 0 dc 0
v_weight13 weight13 0 dc 0
v_weight14 weight14 0 dc 0
v_weight15 weight15 0 dc 0
x_lane ev0_p ev0_n ev1_p ev1_n od0_p od0_n od1_p od1_n
+ even0 even1 even2 even3 odd0 odd1 odd2 odd3
+ weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 weight9 weight10 weight11 weight12 weight13 weight14 weight15
+ lane_p lane_n nbias vcml vdd 0 pi
c_load_p lane_p 0 50f
c_load_n lane_n 0 50f

.control
set num_threads=1
let omega = 2*pi*2e9

* Codes by the share of the even bus on the pair of ev0 (pair 0) or of its complement (pair 4)
* 0, 4, 8 and 15 leave 16, 12, 8 and 1 units on pair 0, 120 and 112 put 8 units and the
* keep-alive alone on it, 56 and 64 load pair 4, and 32 and 96 leave both pairs unselected.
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
let fine = 0
let parity = 0
let weight = 0
let even = 0
let odd = 0
let line = 0
let units = 0
let selected = 0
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
  * Set the lines of the code, each select as the code needs it
  let octant = floor(code/16)
  let fine = code - 16*octant
  let parity = octant - 2*floor(octant/2)
  let weight = fine + parity*(16 - 2*fine)
  let even = floor((octant + 1)/2) - 4*floor((octant + 1)/8)
  let odd = floor(octant/2)
  let line = 0
  while line < 4
    let level = 0
    if line = even
      let level = $supply_text
    end
    alter v_even{$&line} dc = $&level
    let level = 0
    if line = odd
      let level = $supply_text
    end
    alter v_odd{$&line} dc = $&level
    let line = line + 1
  end
  let line = 0
  while line < 16
    let level = 0
    if line < weight
      let level = $supply_text
    end
    alter v_weight{$&line} dc = $&level
    let line = line + 1
  end

  * Check the lines, and that the even bus current flows through the chosen pair
  op
  let tails = vector(4)
  let tails[0] = v(x_lane.tail0)
  let tails[1] = v(x_lane.tail2)
  let tails[2] = v(x_lane.tail4)
  let tails[3] = v(x_lane.tail6)
  let chosen = tails[even]
  let tails[even] = 10
  let margin = vecmin(tails) - chosen
  let units = 0
  let selected = 0
  let line = 0
  while line < 16
    let units = units + (v(weight{$&line}) lt $supply_text/2)
    let line = line + 1
  end
  let line = 0
  while line < 4
    let selected = selected + (v(even{$&line}) gt $supply_text/2) + (v(odd{$&line}) gt $supply_text/2)
    let line = line + 1
  end
  destroy all
  setplot const
  if units <> 16 - weight or selected <> 2
    echo "pi_input bench: code $&code was not applied, $&units units on the even bus and $&selected selects high"
    let wrong_codes = wrong_codes + 1
  end
  if units > 0 and margin < 0.02
    echo "pi_input bench: code $&code does not steer the even bus through its pair"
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
