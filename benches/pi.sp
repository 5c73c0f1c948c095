* Phase interpolator DNL bench

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/pi_input.sp
.include ../spice/pi.sp

.param SWSOA=1
.param period=500p stage_current=400u
.option warn=1
.options method=trap noopiter

* Bench CML stage, swing held at 300 mV
* The load resistor follows the tail current so that the current alone sets
* the delay. The 70 ohm term is the rppd end resistance at w = 1 um.
.subckt phase_stage in_p in_n out_p out_n nbias vcml vdd vss
xq_p out_n in_p emitter vss npn13G2 Nx=1
xq_n out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1
xm_tail source nbias vss vss sg13_lv_nmos w={0.106*stage_current} l=1u ng=4
xr_p vcml out_p vss rppd w=1u l={(0.3/stage_current-70)*1.006e-6/260}
xr_n vcml out_n vss rppd w=1u l={(0.3/stage_current-70)*1.006e-6/260}
c_wire_p out_p vss 20f
c_wire_n out_n vss 20f
.ends phase_stage

* Supplies, lanes apart from the phase chain
v_vcml vcml 0 {vcml}
v_vdd vdd 0 {vdd}
v_vcml_lanes vcml_lanes 0 {vcml}
v_vdd_lanes vdd_lanes 0 {vdd}

* Bias
i_ref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.48

* Clock source, 50 ohm, 30 ps edges
* Start the clock at its crossing so that every pair is balanced in the
* operating point. A clock that starts low heats one side of each pair, and
* the self-heating of npn13G2 then settles over far more cycles than a run
* holds, which bends the duty cycle by about 20 ps. A short offset step does
* this, because a repeating PWL source moves its edges by a picosecond or so.
v_clock_p source_p start_p pulse({vcml-0.3} {vcml} 0 30p 30p {period/2-30p} {period})
v_clock_n source_n start_n pulse({vcml} {vcml-0.3} 0 30p 30p {period/2-30p} {period})
v_start_p start_p 0 pwl(0 0.15 30p 0)
v_start_n start_n 0 pwl(0 -0.15 30p 0)
r_source_p source_p clock_p 50
r_source_n source_n clock_n 50

* Phase chain, two shaping stages, four tap stages and a dummy
x_shape1 clock_p clock_n shape_p shape_n nbias vcml vdd 0 phase_stage
x_shape2 shape_p shape_n tap0_p tap0_n nbias vcml vdd 0 phase_stage
x_stage1 tap0_p tap0_n tap1_p tap1_n nbias vcml vdd 0 phase_stage
x_stage2 tap1_p tap1_n tap2_p tap2_n nbias vcml vdd 0 phase_stage
x_stage3 tap2_p tap2_n tap3_p tap3_n nbias vcml vdd 0 phase_stage
x_stage4 tap3_p tap3_n tap4_p tap4_n nbias vcml vdd 0 phase_stage
x_stage5 tap4_p tap4_n tail_p tail_n nbias vcml vdd 0 phase_stage

* Dummy input stages on tap4
x_dummy0 tap4_p tap4_n dummy0_p dummy0_n nbias vcml vdd 0 pi_input
x_dummy1 tap4_p tap4_n dummy1_p dummy1_n nbias vcml vdd 0 pi_input
x_dummy2 tap4_p tap4_n dummy2_p dummy2_n nbias vcml vdd 0 pi_input
x_dummy3 tap4_p tap4_n dummy3_p dummy3_n nbias vcml vdd 0 pi_input

* Octant and upper weight bits, shared by the lanes
v_code2 code2 0 dc 0
v_code3 code3 0 dc 0
v_code4 code4 0 dc 0
v_code5 code5 0 dc 0
v_code6 code6 0 dc 0

* Lane 0, code 4m
x_in00 tap0_p tap0_n l0_ev0_p l0_ev0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in01 tap1_p tap1_n l0_od0_p l0_od0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in02 tap2_p tap2_n l0_ev1_p l0_ev1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in03 tap3_p tap3_n l0_od1_p l0_od1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_lane0 l0_ev0_p l0_ev0_n l0_ev1_p l0_ev1_n l0_od0_p l0_od0_n l0_od1_p l0_od1_n
+ 0 0 code2 code3 code4 code5 code6 lane0_p lane0_n nbias vcml_lanes vdd_lanes 0 pi
c_load0_p lane0_p 0 50f
c_load0_n lane0_n 0 50f

* Lane 1, code 4m+1
x_in10 tap0_p tap0_n l1_ev0_p l1_ev0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in11 tap1_p tap1_n l1_od0_p l1_od0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in12 tap2_p tap2_n l1_ev1_p l1_ev1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in13 tap3_p tap3_n l1_od1_p l1_od1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_lane1 l1_ev0_p l1_ev0_n l1_ev1_p l1_ev1_n l1_od0_p l1_od0_n l1_od1_p l1_od1_n
+ vdd_lanes 0 code2 code3 code4 code5 code6 lane1_p lane1_n nbias vcml_lanes vdd_lanes 0 pi
c_load1_p lane1_p 0 50f
c_load1_n lane1_n 0 50f

* Lane 2, code 4m+2
x_in20 tap0_p tap0_n l2_ev0_p l2_ev0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in21 tap1_p tap1_n l2_od0_p l2_od0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in22 tap2_p tap2_n l2_ev1_p l2_ev1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in23 tap3_p tap3_n l2_od1_p l2_od1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_lane2 l2_ev0_p l2_ev0_n l2_ev1_p l2_ev1_n l2_od0_p l2_od0_n l2_od1_p l2_od1_n
+ 0 vdd_lanes code2 code3 code4 code5 code6 lane2_p lane2_n nbias vcml_lanes vdd_lanes 0 pi
c_load2_p lane2_p 0 50f
c_load2_n lane2_n 0 50f

* Lane 3, code 4m+3
x_in30 tap0_p tap0_n l3_ev0_p l3_ev0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in31 tap1_p tap1_n l3_od0_p l3_od0_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in32 tap2_p tap2_n l3_ev1_p l3_ev1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_in33 tap3_p tap3_n l3_od1_p l3_od1_n nbias vcml_lanes vdd_lanes 0 pi_input
x_lane3 l3_ev0_p l3_ev0_n l3_ev1_p l3_ev1_n l3_od0_p l3_od0_n l3_od1_p l3_od1_n
+ vdd_lanes vdd_lanes code2 code3 code4 code5 code6 lane3_p lane3_n nbias vcml_lanes vdd_lanes 0 pi
c_load3_p lane3_p 0 50f
c_load3_n lane3_n 0 50f

.control
set num_threads=1
let frequencies = vector(2)
let frequencies[0] = 1.5e9
let frequencies[1] = 2.0e9
let guesses = vector(2)
let guesses[0] = 110e-6
let guesses[1] = 144e-6
let delays = vector(128)
let unwrapped = vector(128)
let steps = vector(128)
let index = vector(128)
let settle_cycles = 4
let failures = 0
let f = 0

while f < 2
  let period_now = 1/frequencies[f]
  let current_now = guesses[f]
  let max_step = period_now/50
  let window_start = (settle_cycles - 2)*period_now
  let reference_after = (settle_cycles - 1)*period_now
  let tune_stop = (settle_cycles - 0.1)*period_now
  set period_text = "$&period_now"
  let frequency_now = frequencies[f]
  echo "pi bench: clock $&frequency_now Hz"

  * Tune the chain to half a period over four stages
  * Both the tuning and the sweep measure on the first reference edge after
  * settle_cycles - 1 periods. The reference crosses zero once or twice near
  * t = 0, so edges are found by time, never by count. Earlier edges still
  * carry the start from the balanced operating point: on the second edge the
  * chain is 1.3 ps short and a lane at code 112 is 7 ps late, and both are
  * within 0.1 ps of their settled values by the fourth.
  let iteration = 0
  let previous_current = 0
  let previous_error = 0
  while iteration < 6
    set current_text = "$&current_now"
    alterparam period = $period_text
    alterparam stage_current = $current_text
    reset
    save v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(vdd) v(vcml)
    tran 1p $&tune_stop 0 $&max_step
    let ref = v(tap0_p) - v(tap0_n)
    let far = v(tap4_p) - v(tap4_n)
    let chain_start = 0
    let chain_end = 0
    meas tran chain_start when ref=0 rise=1 td=$&reference_after
    meas tran chain_end when far=0 rise=1 td=$&chain_start
    if chain_end <= chain_start
      echo "pi bench: chain measurement failed"
      let failures = failures + 1
    end
    let supply = v(vdd)[0]
    let cml_supply = v(vcml)[0]
    set supply_text = "$&supply"
    set cml_text = "$&cml_supply"
    let chain_error = chain_end - chain_start - period_now/2
    let ratio = (chain_end - chain_start)/(period_now/2)
    if ratio > 2
      let ratio = 2
    end
    if ratio < 0.5
      let ratio = 0.5
    end
    let current_next = current_now*exp(1.4*ln(ratio))
    if iteration > 0
      let slope = (chain_error - previous_error)/(current_now - previous_current)
      let current_next = current_now - chain_error/slope
    end
    set error_text = "$&chain_error"
    set next_text = "$&current_next"
    echo "  tuning step $&iteration: stage current $current_text A, chain error $error_text s"
    destroy all
    setplot const
    let previous_current = current_now
    let previous_error = $error_text
    let current_now = $next_text
    let iteration = iteration + 1
    if abs($error_text) < 100e-15
      let iteration = 6
    end
  end
  * Keep the last simulated current, not the next guess
  set current_text = "$&previous_current"
  alterparam stage_current = $current_text
  reset

  * Sweep the 128 codes, four lanes a run
  * Every lane edge is taken in the period that starts half an LSB before the
  * code 0 edge, so every code is made from the same cycle of the phases and
  * the wrap falls between codes 127 and 0. A crossing within one time step
  * after td is missed by meas, so each edge is searched from an eighth of a
  * period earlier and the second crossing taken where the first is early.
  let stop_time = (settle_cycles + 0.75)*period_now
  let window_offset = period_now/16
  let m = 0
  while m < 32
    let level = $supply_text*(floor(m/1) - 2*floor(m/2))
    alter v_code2 dc = $&level
    let level = $supply_text*(floor(m/2) - 2*floor(m/4))
    alter v_code3 dc = $&level
    let level = $supply_text*(floor(m/4) - 2*floor(m/8))
    alter v_code4 dc = $&level
    let level = $supply_text*(floor(m/8) - 2*floor(m/16))
    alter v_code5 dc = $&level
    let level = $supply_text*(floor(m/16) - 2*floor(m/32))
    alter v_code6 dc = $&level
    save v(tap0_p) v(tap0_n) v(lane0_p) v(lane0_n) v(lane1_p) v(lane1_n) v(lane2_p) v(lane2_n) v(lane3_p) v(lane3_n) i(v_vcml_lanes) i(v_vdd_lanes)
    tran 1p $&stop_time 0 $&max_step
    let ref = v(tap0_p) - v(tap0_n)
    let out0 = v(lane0_p) - v(lane0_n)
    let out1 = v(lane1_p) - v(lane1_n)
    let out2 = v(lane2_p) - v(lane2_n)
    let out3 = v(lane3_p) - v(lane3_n)
    let edge_ref = 0
    meas tran edge_ref when ref=0 rise=1 td=$&reference_after
    if edge_ref <= 0
      let failures = failures + 1
    end
    if m = 0
      let early = edge_ref + period_now/16
      let edge0 = 0
      meas tran edge0 when out0=0 rise=1 td=$&early
      let window_offset = edge0 - edge_ref - period_now/256
      let stop_next = edge_ref + window_offset + 1.1*period_now
      set stop_text = "$&stop_next"
    end
    let window = edge_ref + window_offset
    let early = window - period_now/8
    let edge0 = 0
    let edge1 = 0
    let edge2 = 0
    let edge3 = 0
    meas tran edge0 when out0=0 rise=1 td=$&early
    meas tran edge1 when out1=0 rise=1 td=$&early
    meas tran edge2 when out2=0 rise=1 td=$&early
    meas tran edge3 when out3=0 rise=1 td=$&early
    if edge0 < window
      meas tran edge0 when out0=0 rise=2 td=$&early
    end
    if edge1 < window
      meas tran edge1 when out1=0 rise=2 td=$&early
    end
    if edge2 < window
      meas tran edge2 when out2=0 rise=2 td=$&early
    end
    if edge3 < window
      meas tran edge3 when out3=0 rise=2 td=$&early
    end
    if edge0 < window
      let failures = failures + 1
    end
    if edge1 < window
      let failures = failures + 1
    end
    if edge2 < window
      let failures = failures + 1
    end
    if edge3 < window
      let failures = failures + 1
    end
    let delay0 = edge0 - edge_ref
    let delay1 = edge1 - edge_ref
    let delay2 = edge2 - edge_ref
    let delay3 = edge3 - edge_ref
    set d0 = "$&delay0"
    set d1 = "$&delay1"
    set d2 = "$&delay2"
    set d3 = "$&delay3"
    set offset_text = "$&window_offset"
    if m = 0
      meas tran lane_vcml_current avg i(v_vcml_lanes) from=$&window_start to=$&stop_time
      meas tran lane_vdd_current avg i(v_vdd_lanes) from=$&window_start to=$&stop_time
      let vcml_power = -1e3*lane_vcml_current*$cml_text/4
      let vdd_power = -1e3*lane_vdd_current*$supply_text/4
      echo "  lane power $&vcml_power mW from vcml, $&vdd_power mW from vdd"
    end
    destroy all
    setplot const
    let window_offset = $offset_text
    let stop_time = $stop_text
    let code = 4*m
    let delays[code] = $d0
    let delays[code+1] = $d1
    let delays[code+2] = $d2
    let delays[code+3] = $d3
    echo "  codes from $&code: $d0 $d1 $d2 $d3 s"
    let m = m + 1
  end

  * Unwrap and difference
  let lsb = period_now/128
  let unwrapped[0] = delays[0]
  let offset = 0
  let c = 1
  while c < 128
    let jump = delays[c] + offset - unwrapped[c-1]
    if jump < -period_now/2
      let offset = offset + period_now
    end
    if jump > period_now/2
      let offset = offset - period_now
    end
    let unwrapped[c] = delays[c] + offset
    let c = c + 1
  end
  let c = 0
  while c < 127
    let steps[c] = unwrapped[c+1] - unwrapped[c]
    let c = c + 1
  end
  let steps[127] = unwrapped[0] + period_now - unwrapped[127]
  let dnl = steps/lsb - 1
  let inl = (unwrapped - unwrapped[0])/lsb - index
  let inl = inl - mean(inl)
  let dnl_worst = vecmax(abs(dnl))
  let inl_worst = vecmax(abs(inl))
  let step_min = vecmin(steps)/lsb
  let step_max = vecmax(steps)/lsb
  echo "  step range $&step_min to $&step_max LSB, inl $&inl_worst LSB"
  if failures > 0
    echo "pi bench: $&failures measurements failed, no figure"
  else
    echo "dnl_lsb = $&dnl_worst"
  end
  let f = f + 1
end
.endc

.end
