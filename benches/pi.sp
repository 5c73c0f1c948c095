* Phase interpolator DNL bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
set wr_singlescale
set wr_vecnames
echo "" > pi_results.txt

* Vectors that outlive the runs
* A vector made while a run's plot is current goes with that plot at
* destroy all, so everything kept from run to run is made here first.
let frequencies = vector(2)
let frequencies[0] = 1.5e9
let frequencies[1] = 2.0e9
let tuning_limit = 8
let settle_cycles = 4
let frequency_now = 0
let period_now = 0
let megahertz = 0
let max_step = 0
let window_start = 0
let reference_after = 0
let stop_time = 0
let sweep_stop = 0
let iteration = 0
let previous_current = 0
let previous_error = 0
let chain_error = 0
let current_next = 0
let tuned = 0
let tuning_failed = 0
let supply = 0
let cml_supply = 0
let vcml_power = 0
let vdd_power = 0
let level = 0
let code = 0
let m = 0
let cold = 0

* Stage current for half a period at 1.5 GHz, typical corner
let current_now = 110e-6
let f = 0

while f < 2
  let frequency_now = frequencies[f]
  let period_now = 1/frequency_now
  let megahertz = frequency_now/1e6
  let max_step = period_now/50
  let window_start = (settle_cycles - 2)*period_now
  let reference_after = (settle_cycles - 1)*period_now
  let stop_time = (settle_cycles + 1.1)*period_now
  set period_text = "$&period_now"
  echo "pi bench: clock $&frequency_now Hz"
  echo "clock $&frequency_now reference_after $&reference_after" >> pi_results.txt

  * Tune the chain to half a period over four stages
  * Both the tuning and the sweep take the first reference edge after
  * settle_cycles - 1 periods. The reference crosses zero once or twice near
  * t = 0, so edges are found by time, never by count. Earlier edges still
  * carry the start from the balanced operating point: on the second edge the
  * chain is 1.3 ps short and a lane at code 112 is 7 ps late, and both are
  * within 0.1 ps of their settled values by the fourth.
  * Every tuning run is at code 0 and writes the record of codes 0 to 3, so
  * the last one, at the current that the sweep keeps, is the sweep's first.
  set sweep_file = pi_{$&megahertz}mhz_0.txt
  let iteration = 0
  let previous_current = 0
  let previous_error = 0
  let tuned = 0
  let tuning_failed = 0
  while iteration < tuning_limit
    set current_text = "$&current_now"
    alterparam period = $period_text
    alterparam stage_current = $current_text
    reset

    * Find the operating point by source stepping below 0 C
    * There dynamic gmin stepping fails on the bench's MOS tails, and its
    * fallback takes about 1900 iterations for every run against 330. At 27
    * and 125 C source stepping fails, so the first run reads the temperature.
    if cold
      option gminsteps=0
    end

    save v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(lane0_p) v(lane0_n) v(lane1_p) v(lane1_n) v(lane2_p) v(lane2_n) v(lane3_p) v(lane3_n) v(vdd) v(vcml) i(v_vcml_lanes) i(v_vdd_lanes)
    tran 1p $&stop_time 0 $&max_step
    let ref = v(tap0_p) - v(tap0_n)
    let far = v(tap4_p) - v(tap4_n)
    let lane0 = v(lane0_p) - v(lane0_n)
    let lane1 = v(lane1_p) - v(lane1_n)
    let lane2 = v(lane2_p) - v(lane2_n)
    let lane3 = v(lane3_p) - v(lane3_n)
    wrdata $sweep_file ref far lane0 lane1 lane2 lane3
    let cold = @r_source_p[temp] lt 0
    let chain_start = -1
    let chain_end = -1
    meas tran chain_start when ref=0 rise=1 td=$&reference_after
    meas tran chain_end when far=0 rise=1 td=$&chain_start
    if chain_start < reference_after
      let tuning_failed = 1
    end
    if chain_end <= chain_start
      let tuning_failed = 1
    end
    let early = chain_start + period_now/16
    let first_edge = -1
    meas tran first_edge when lane0=0 rise=1 td=$&early
    if first_edge < early
      let tuning_failed = 1
    end
    let sweep_stop = first_edge + 1.1*period_now
    let supply = v(vdd)[0]
    let cml_supply = v(vcml)[0]
    meas tran lane_vcml_current avg i(v_vcml_lanes) from=$&window_start to=$&stop_time
    meas tran lane_vdd_current avg i(v_vdd_lanes) from=$&window_start to=$&stop_time
    let vcml_power = -1e3*lane_vcml_current*cml_supply/4
    let vdd_power = -1e3*lane_vdd_current*supply/4

    * Step on a power law first, then by secant, within a factor of 2
    let chain_error = chain_end - chain_start - period_now/2
    let ratio = min(max((chain_end - chain_start)/(period_now/2), 0.5), 2)
    let current_next = current_now*exp(1.4*ln(ratio))
    if iteration > 0
      let slope = (chain_error - previous_error)/(current_now - previous_current)
      if slope < 0
        let current_next = current_now - chain_error/slope
      end
    end
    let current_next = min(max(current_next, current_now/2), 2*current_now)
    destroy all
    setplot const
    if tuning_failed
      echo "pi bench: chain measurement failed, no sweep at this clock"
      break
    end
    echo "  tuning step $&iteration: stage current $current_text A, chain error $&chain_error s"
    let previous_current = current_now
    let previous_error = chain_error
    let current_now = current_next
    let iteration = iteration + 1
    if abs(previous_error) < 100e-15
      let tuned = 1
      break
    end
  end
  if tuning_failed = 0
    echo "tuned $&frequency_now chain_error $&previous_error" >> pi_results.txt
    echo "sweep $&frequency_now 0 $sweep_file" >> pi_results.txt
    echo "  lane power $&vcml_power mW from vcml, $&vdd_power mW from vdd"
    if tuned = 0
      echo "pi bench: chain $&previous_error s from half a period after $&iteration runs"
    end
  end
  set supply_text = "$&supply"

  * Sweep codes 4 to 127, four lanes a run
  * The circuit keeps the last simulated current, not the next guess. Every
  * lane edge is taken in the period that starts half an LSB before the code 0
  * edge, so each run stops a tenth of a period after that window.
  let m = 1
  if tuning_failed
    let m = 32
  end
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
    save v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(lane0_p) v(lane0_n) v(lane1_p) v(lane1_n) v(lane2_p) v(lane2_n) v(lane3_p) v(lane3_n)
    tran 1p $&sweep_stop 0 $&max_step
    let ref = v(tap0_p) - v(tap0_n)
    let far = v(tap4_p) - v(tap4_n)
    let lane0 = v(lane0_p) - v(lane0_n)
    let lane1 = v(lane1_p) - v(lane1_n)
    let lane2 = v(lane2_p) - v(lane2_n)
    let lane3 = v(lane3_p) - v(lane3_n)
    set sweep_file = pi_{$&megahertz}mhz_{$&m}.txt
    wrdata $sweep_file ref far lane0 lane1 lane2 lane3
    echo "sweep $&frequency_now $&m $sweep_file" >> pi_results.txt
    let code = 4*m
    echo "  codes from $&code in $sweep_file"
    destroy all
    setplot const
    let m = m + 1
  end

  * Start 2.0 GHz from the tuned 1.5 GHz current, scaled as at the typical corner
  let current_now = 144e-6
  if previous_current > 0
    let current_now = previous_current*144/110
  end
  let f = f + 1
end

* report the run's elapsed time for the CPU account
rusage
.endc

.end
