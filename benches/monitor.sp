* Clock loss monitor bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param SWSOA=1
.option warn=1
* Integrate with gear. Once the line stage loads it, the receiver's npn13G2
* stalls the time step on some step paths (trap at tt, gear at fast with 5, 9,
* 12 or 25 steps a cycle). Three such runs passed with its self-heating off.
.options method=gear chgtol=1e-16 abstol=1e-11
.param fclk=1.5e9 stop_time=1 stop_level=0
.csparam fclk=1.5e9
.csparam half={vdd/2}

* Forwarded clock, 50 ohm, 30 ps edges (10 to 90 %)
* Stop the pulses at stop_time. With stop_level=1 ck_p stays high, with
* stop_level=0 both sides move to the mid level on the last edge.
.subckt clock_source ck_p ck_n vcml params: freq=2e9 edge=30p stop=1 level=0
.param rise = {edge/0.8}
.param period = {1/freq}
.param pulses = {max(1, floor(stop*freq))}
.param hold = {(pulses - 0.5)*period}
.param settle = {0.3*(1 - level)}
v_pulse_p drive_p vcml pulse(0 -0.6 0 {rise} {rise} {period/2 - rise} {period} {pulses})
v_pulse_n drive_n vcml pulse(-0.6 0 0 {rise} {rise} {period/2 - rise} {period} {pulses})
v_hold_p source_p drive_p pwl(0 0 {hold} 0 {hold + rise} {-settle})
v_hold_n source_n drive_n pwl(0 0 {hold} 0 {hold + rise} {settle})
r_source_p source_p ck_p 50
r_source_n source_n ck_n 50
.ends clock_source

* supplies and bias
v_vcml vcml 0 {vcml}
v_vdd vdd 0 {vdd}
i_ref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.5

* tap 0 stage of the line, a copy of the schematic's with its cascode base on vdd
* The drawn line is flat in its extraction, so the stage is copied here.
.subckt monitor_load_stage in_p in_n out_p out_n itail_in load_gate vcml vdd vss
xq_a out_n in_p emitter vss npn13G2 Nx=1
xq_b out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1
xn_tail source itail_in vss vss sg13_lv_nmos w=8.6u l=0.35u ng=2
xp_a out_n load_gate vcml vcml sg13_lv_pmos w=3u l=0.13u ng=2
xp_b out_p load_gate vcml vcml sg13_lv_pmos w=3u l=0.13u ng=2
xr_a vcml out_n vss rppd w=1u l=8.5u
xr_b vcml out_p vss rppd w=1u l=8.5u
xc_a out_n vcml cap_cmim w=6.9u l=6.9u
xc_b out_p vcml cap_cmim w=6.9u l=6.9u
.ends monitor_load_stage

* receiver and its two loads
* The receiver drives the line's tap 0 stage and the divider buffer bd, as in
* the product. The stage takes its tail current and load gate from sources, not
* from the line's bias and replica; the whole line in its place gave the same
* trip times within 0.1 ps at tt.
x_source ck_p ck_n vcml clock_source freq={fclk} stop={stop_time} level={stop_level}
x_rx ck_p ck_n rx_p rx_n nbias vcml vdd 0 clk_rx
x_stage rx_p rx_n tap0_p tap0_n line_tail load_gate vcml vdd 0 monitor_load_stage
x_bd rx_p rx_n div_p div_n nbias vcml vdd 0 phase_buf
c_tap0_p tap0_p 0 10f ; tap 0 wire and the receiver's route to it
c_tap0_n tap0_n 0 10f
c_div_p div_p 0 10f
c_div_n div_n 0 10f

* tap 0 stage bias
i_line_tail vdd line_tail 300u ; a line tail current; without the stage the trips move 2 ps at most at tt
xm_line_diode line_tail line_tail 0 0 sg13_lv_nmos w=8.6u l=0.35u ng=2 ; the line's tail diode, 1:1 to the stage tail
v_load_gate load_gate 0 {vcml-0.9} ; replica level at 300 uA and tt, 0.77 to 1.02 V below vcml over the corners

* divider chain, controller clock and monitor
x_div1 div_p div_n q1_p q1_n nbias vcml vdd 0 div2_cml
x_div2 q1_p q1_n q2_p q2_n nbias vcml vdd 0 div2_cml
x_div3 q2_p q2_n q3_p q3_n nbias vcml vdd 0 div2_cml
x_c2c q3_p q3_n ck_cmos nbias vcml vdd 0 cml2cmos
x_div ck_cmos vdd clk_ctrl vdd 0 div2_cmos
c_ctrl clk_ctrl 0 50f
x_monitor ck_cmos div_p div_n clock_lost nbias vcml vdd 0 clk_monitor
c_lost clock_lost 0 10f

.control
set num_threads=1
* Bound the step at a 24th of a cycle, a path on which no corner or crossing
* stalls (at a 16th and a 20th the receiver stalled at fast_wcs). It binds only
* after a stop with ck_p high; while the clock runs, the error control takes
* about 110 steps a cycle.
let step = 1/fclk/24
let settled = 20e-9
let level_time = 100e-9
let balanced_time = 100e-9
let stop_at = 20.1e-9
let last_edge = (floor(stop_at*fclk) - 0.5)/fclk

* Case 1, clock stopped with ck_p high
* Each stopped-clock run ends at the first point past half of vdd after the
* last edge, where its trip is read, or at 130 ns.
echo "monitor bench: clock stops with ck_p high"
alterparam stop_time = $&stop_at
alterparam stop_level = 1
reset
stop when time > $&last_edge when v(clock_lost) > $&half
tran $&step 130n 0 $&step
delete all
let lost_before = -1
meas tran lost_before find v(clock_lost) at=$&last_edge
let level_trip = -1
meas tran level_trip when v(clock_lost)=$&half rise=1 td=$&last_edge
let level_ns = (level_trip - last_edge)*1e9
if lost_before < 0
  echo "trip_level_ns = none, clock_lost was not read at the stop"
else
  if lost_before > half
    echo "trip_level_ns = none, clock_lost was high before the clock stopped"
  else
    if level_trip > last_edge
      echo "trip_level_ns = $&level_ns"
      let level_time = level_trip - last_edge
    else
      echo "trip_level_ns = none, clock_lost never rose"
    end
  end
end
destroy all
setplot const

* Case 2, clock stopped with ck_p = ck_n
echo "monitor bench: clock stops with ck_p = ck_n"
alterparam stop_level = 0
reset
stop when time > $&last_edge when v(clock_lost) > $&half
tran $&step 130n 0 $&step
delete all
let lost_before = -1
meas tran lost_before find v(clock_lost) at=$&last_edge
let balanced_trip = -1
meas tran balanced_trip when v(clock_lost)=$&half rise=1 td=$&last_edge
let balanced_ns = (balanced_trip - last_edge)*1e9
if lost_before < 0
  echo "trip_balanced_ns = none, clock_lost was not read at the stop"
else
  if lost_before > half
    echo "trip_balanced_ns = none, clock_lost was high before the clock stopped"
  else
    if balanced_trip > last_edge
      echo "trip_balanced_ns = $&balanced_ns"
      let balanced_time = balanced_trip - last_edge
    else
      echo "trip_balanced_ns = none, clock_lost never rose"
    end
  end
end
destroy all
setplot const

* Case 3, running clock
* Run the clock past the start-up for as long as the slower stopped-clock trip
* took, the longest that a timer or the squelch integrates, or for the rows'
* 100 ns when a trip is missing. From 40 ns on, the monitor repeats each
* divided cycle within 0.1 mV at every corner.
let longest = level_time
if balanced_time > longest
  let longest = balanced_time
end
let running_end = settled + longest
echo "monitor bench: running clock at 1.5 GHz"
alterparam stop_time = 1
reset
tran $&step $&running_end 0 $&step

* Count a trip for clock_lost high at the end of the start-up window and
* for every rise after it. The count stands only if the divided clock ran.
let after = time ge settled
let samples = length(after)
let high = (v(clock_lost) gt half)*after
let later = high[1,samples-1]
let earlier = high[0,samples-2]
let running_trips = floor(mean((later - earlier) gt 0.5)*(samples - 1) + 0.5)
let divided = (v(ck_cmos) gt half)*after
let later = divided[1,samples-1]
let earlier = divided[0,samples-2]
let divided_edges = floor(mean((later - earlier) gt 0.5)*(samples - 1) + 0.5)
let expected_edges = floor((running_end - settled)*fclk/8)
echo "monitor bench: $&divided_edges divided clock edges, $&expected_edges expected"
if divided_edges < expected_edges - 1
  echo "running_trips = none, the divided clock stopped"
else
  echo "running_trips = $&running_trips"
end

* report the run's elapsed time for the CPU account
rusage
.endc

.end
