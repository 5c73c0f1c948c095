* Clock loss monitor bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param SWSOA=1
.option warn=1
.options method=trap chgtol=1e-16 abstol=1e-11
.param fclk=1.5e9 stop_time=1 stop_level=0
.csparam fclk=1.5e9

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

* receiver and its two loads
* The receiver will drive a stage identical to a line stage and the divider
* buffer bd. A phase buffer input stands for that stage, which is not built
* yet. It draws 2 mA against the stage's 0.4 mA, so it loads the receiver more.
x_source ck_p ck_n vcml clock_source freq={fclk} stop={stop_time} level={stop_level}
x_rx ck_p ck_n rx_p rx_n nbias vcml vdd 0 clk_rx
x_driver rx_p rx_n driver_p driver_n nbias vcml vdd 0 phase_buf
x_bd rx_p rx_n div_p div_n nbias vcml vdd 0 phase_buf
c_div_p div_p 0 10f
c_div_n div_n 0 10f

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
* 150 steps a cycle. With 50 the trip times at tt agreed within 6 ps, but at
* the fast corner the clock inverter's output rang to 1.6 V on its edges
let step = 1/fclk/150
let settled = 20e-9
let stop_at = 20.1e-9
let last_edge = (floor(stop_at*fclk) - 0.5)/fclk
let half = 0
let running_trips = 0

* Case 1, running clock
* Count a trip for clock_lost high at the end of the start-up window and
* for every rise after it. The count stands only if the divided clock ran.
echo "monitor bench: running clock at 1.5 GHz"
tran $&step 110n 0 $&step
let half = v(vdd)[0]/2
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
let expected_edges = floor((110e-9 - settled)*fclk/8)
echo "monitor bench: $&divided_edges divided clock edges, $&expected_edges expected"
if divided_edges < expected_edges - 1
  echo "running_trips = none, the divided clock stopped"
else
  echo "running_trips = $&running_trips"
end
destroy all
setplot const

* Case 2, clock stopped with ck_p high
* Each stopped-clock run ends once clock_lost has passed 90 % of vdd after
* the last edge, or at 130 ns.
echo "monitor bench: clock stops with ck_p high"
alterparam stop_time = $&stop_at
alterparam stop_level = 1
reset
let tripped = 1.8*half
stop when time > $&last_edge when v(clock_lost) > $&tripped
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
    else
      echo "trip_level_ns = none, clock_lost never rose"
    end
  end
end
destroy all
setplot const

* Case 3, clock stopped with ck_p = ck_n
echo "monitor bench: clock stops with ck_p = ck_n"
alterparam stop_level = 0
reset
stop when time > $&last_edge when v(clock_lost) > $&tripped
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
    else
      echo "trip_balanced_ns = none, clock_lost never rose"
    end
  end
end

* report the run's elapsed time for the CPU account
rusage
.endc

.end
