* Cascoded steering charge pump
.subckt charge_pump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd vss

* input followers on vcml
* Each follower is four Nx=1 devices in parallel. The kit draws npn13G2 mismatch per instance whatever Nx, so
* only separate instances average the offset that a follower passes to its switch gate.
xq_late_follower_p1 vcml late_p late_emitter_p vss npn13G2 Nx=1 ; 2.5 V collector keeps Vce near 0.9 V
xq_late_follower_p2 vcml late_p late_emitter_p vss npn13G2 Nx=1
xq_late_follower_p3 vcml late_p late_emitter_p vss npn13G2 Nx=1
xq_late_follower_p4 vcml late_p late_emitter_p vss npn13G2 Nx=1
xq_late_follower_n1 vcml late_n late_emitter_n vss npn13G2 Nx=1
xq_late_follower_n2 vcml late_n late_emitter_n vss npn13G2 Nx=1
xq_late_follower_n3 vcml late_n late_emitter_n vss npn13G2 Nx=1
xq_late_follower_n4 vcml late_n late_emitter_n vss npn13G2 Nx=1
xq_early_follower_p1 vcml early_p early_emitter_p vss npn13G2 Nx=1
xq_early_follower_p2 vcml early_p early_emitter_p vss npn13G2 Nx=1
xq_early_follower_p3 vcml early_p early_emitter_p vss npn13G2 Nx=1
xq_early_follower_p4 vcml early_p early_emitter_p vss npn13G2 Nx=1
xq_early_follower_n1 vcml early_n early_emitter_n vss npn13G2 Nx=1
xq_early_follower_n2 vcml early_n early_emitter_n vss npn13G2 Nx=1
xq_early_follower_n3 vcml early_n early_emitter_n vss npn13G2 Nx=1
xq_early_follower_n4 vcml early_n early_emitter_n vss npn13G2 Nx=1

* Pull the follower emitters down hard. The shift current alone slews the bypass capacitors too slowly for
* the 70 ps pulses of lock. The cascodes keep the sources under their rating.
xq_late_pull_p late_emitter_p vdd late_pull_p vss npn13G2 Nx=1
xm_late_pull_p late_pull_p nbias vss vss sg13_lv_nmos w=50u l=1u ng=25 ; 500 uA at 10 uA/um
xq_late_pull_n late_emitter_n vdd late_pull_n vss npn13G2 Nx=1
xm_late_pull_n late_pull_n nbias vss vss sg13_lv_nmos w=50u l=1u ng=25
xq_early_pull_p early_emitter_p vdd early_pull_p vss npn13G2 Nx=1
xm_early_pull_p early_pull_p nbias vss vss sg13_lv_nmos w=100u l=1u ng=50 ; 1 mA, twice the late pull-down for twice the gate, so a source pulse turns on as fast as a sink pulse
xq_early_pull_n early_emitter_n vdd early_pull_n vss npn13G2 Nx=1
xm_early_pull_n early_pull_n nbias vss vss sg13_lv_nmos w=100u l=1u ng=50

* Shift the late pair down to the sink switches. The resistor drop is set by the servo current and the
* bypass capacitor carries the edges, so about 0.25 V of the 300 mV swing reaches the gates.
* The shift sinks are NPN mirrors. MOS sinks passed only 0.77 to 0.88 of the swing at DC, against 0.9
* through the bypass capacitor, which moved each pulse's idle level by corner and temperature and gave
* the detector and pump an offset of +7.6 ps cold and -7.1 ps hot.
xr_late_shift_p late_emitter_p late_gate_p vss rppd w=1u l=18u ; about 5.5 kohm, 0.85 V at 150 uA
xr_late_shift_n late_emitter_n late_gate_n vss rppd w=1u l=18u
xc_late_bypass_p late_emitter_p late_gate_p cap_cmim w=15u l=15u ; 11 fF for every um of switch gate on the node
xc_late_bypass_n late_emitter_n late_gate_n cap_cmim w=15u l=15u
xq_late_sink_p late_gate_p late_base_p vss vss npn13G2 Nx=4 ; twice the diode, its base fed through its own resistor
xq_late_sink_n late_gate_n late_base_n vss vss npn13G2 Nx=4
xq_late_sink_diode late_sink_bias late_base_diode vss vss npn13G2 Nx=2 ; base fed like the sinks', so their base currents' drops cancel

* late sink bias
xm_late_floor late_sink_bias servo_pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; 100 uA a sink keeps the gate below 1.2 V before the servo settles
xm_late_trim late_mirror late_servo vss vss sg13_lv_nmos w=4u l=1u ng=2
xm_late_mirror_diode late_mirror late_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm_late_mirror late_sink_bias late_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Shift the early pair further, to the source switches
xr_early_shift_p early_emitter_p early_gate_p vss rppd w=1u l=27u ; about 8.2 kohm, 1.25 V at 150 uA
xr_early_shift_n early_emitter_n early_gate_n vss rppd w=1u l=27u
xc_early_bypass_p early_emitter_p early_gate_p cap_cmim w=35u l=35u ; 31 fF a um of switch gate, against 11 on the late side, to centre the zero-error charge with the drops balanced
xc_early_bypass_n early_emitter_n early_gate_n cap_cmim w=35u l=35u
xq_early_sink_p early_gate_p early_base_p vss vss npn13G2 Nx=4 ; twice the diode
xq_early_sink_n early_gate_n early_base_n vss vss npn13G2 Nx=4

* Mirror the servo's trim and a floor into both shift nodes
* The NPN sinks keep their current with the low gate down to 0.23 V at slow_cold, where the MOS sinks
* before them lost a quarter of the swing.
xq_early_sink_diode early_sink_bias early_base_diode vss vss npn13G2 Nx=2 ; base fed like the sinks'
xm_early_floor early_sink_bias servo_pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; 80 uA a sink keeps the gate below 1.2 V with no trim
xm_early_trim_source early_sink_bias early_servo vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ; wide, so the servo output stays above its 1 uA pair at every corner

* Both dumps drain into one node held at vctrl, so each switch and its dump see the same drain voltage.
* With the dump drains at fixed levels the short switches' drain-induced threshold shift moved the steering
* crossover with vctrl, and the net charge a cycle fell by 2.8 fC from V_lo to V_hi.

* sink side, steered by late
* pd_hold picks, through the selects, whether the common node feeds the steering pair or its held copy, whose
* switch drains into a supply. No common node or gate node moves with the hold, so the servos don't wind up.
* One select feeds each pair, so the switch and its dump share a source as before. A select on each switch
* put the dump's select drop on the gates alone, which raised the idle pump's leakage into vctrl at 125 C from
* 0.2 to 1.9 uA at slow and its offset from 2.6 to 6.8 ps.
xm_sink_switch vctrl late_gate_p sink_tap vss sg13_lv_nmos w=24u l=0.13u ng=6 ; low overdrive, because the 0.25 V gate swing barely turns the idle switch off at 125 C
xm_sink_switch_held vdd late_gate_p sink_held_tap vss sg13_lv_nmos w=24u l=0.13u ng=6 ; the switch's size, so the common node and late_gate_p see one load held or not
xm_sink_dump dump late_gate_n sink_tap vss sg13_lv_nmos w=24u l=0.13u ng=6
xm_sink_dump_held dump late_gate_n sink_held_tap vss sg13_lv_nmos w=24u l=0.13u ng=6 ; the dump's size and drain, so dump sees one current held or not
xm_sink_select sink_tap hold_inv sink_common vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 57 mV at 170 uA at slow
xm_sink_select_held sink_held_tap hold_buf sink_common vss sg13_lv_nmos w=6u l=0.13u ng=2
xm_sink_source sink_common nbias vss vss sg13_lv_nmos w=21.6u l=1u ng=12 ; 175 uA at Vds 0.3 V

* sink taps at rest
* A tap left floating while idle crept with its gates' pulses and its select's edge, so each idle tap is tied
* to rest by a pass gate on the opposite select lines.
xm_sink_tie_n sink_tap hold_buf rest vss sg13_lv_nmos w=2u l=0.13u ; small, it carries only edge charge and leakage
xm_sink_tie_p sink_tap hold_inv rest vdd sg13_lv_pmos w=2u l=0.13u
xm_sink_held_tie_n sink_held_tap hold_inv rest vss sg13_lv_nmos w=2u l=0.13u
xm_sink_held_tie_p sink_held_tap hold_buf rest vdd sg13_lv_pmos w=2u l=0.13u

* A tap joins its common node from rest, and the charge of that step moves the first pulses after a swap. The
* opposite select edge returns it through these capacitors.
xc_sink_comp sink_tap hold_buf cap_cmim w=1.76u l=1.76u ; 5 fF, set on the first cycle after a hold at tt, slow and fast
xc_sink_held_comp sink_held_tap hold_inv cap_cmim w=1.76u l=1.76u

* source side, steered by early
xm_source_switch vctrl early_gate_n source_tap vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; twice the sink switch for a like overdrive
xm_source_switch_held vss early_gate_n source_held_tap vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; the switch's size
xm_source_dump dump early_gate_p source_tap vdd sg13_lv_pmos w=48u l=0.13u ng=12
xm_source_dump_held dump early_gate_p source_held_tap vdd sg13_lv_pmos w=48u l=0.13u ng=12
xm_source_select source_tap hold_buf source_common vdd sg13_lv_pmos w=12u l=0.13u ng=3 ; 71 mV at 170 uA at slow
xm_source_select_held source_held_tap hold_inv source_common vdd sg13_lv_pmos w=12u l=0.13u ng=3
xm_source_source source_common source_gate vdd vdd sg13_lv_pmos w=74u l=1u ng=8 ; half the width of 148u/2u, whose drain on source_common cost each source pulse 1.2 fC

* source taps at rest
xm_source_tie_n source_tap hold_buf rest vss sg13_lv_nmos w=4u l=0.13u ; twice the sink ties, for a tap of twice the capacitance
xm_source_tie_p source_tap hold_inv rest vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm_source_held_tie_n source_held_tap hold_inv rest vss sg13_lv_nmos w=4u l=0.13u
xm_source_held_tie_p source_held_tap hold_buf rest vdd sg13_lv_pmos w=8u l=0.13u ng=2
xc_source_comp source_tap hold_inv cap_cmim w=3.52u l=3.52u ; 19 fF, set with the sink's
xc_source_held_comp source_held_tap hold_buf cap_cmim w=3.52u l=3.52u

* Copy the sink current into the source through a quarter-size replica of both legs
* The replica's switch and dump drains all meet at source_gate, so the gate settles where the replica source
* carries the replica sink current, with each replica common node where the pump's own sits.
xm_replica_sink replica_sink_common nbias vss vss sg13_lv_nmos w=5.4u l=1u ng=3 ; three of the sink's twelve fingers
xm_replica_sink_switch source_gate late_gate_p replica_sink_tap vss sg13_lv_nmos w=6u l=0.13u ng=2
xm_replica_sink_dump source_gate late_gate_n replica_sink_tap vss sg13_lv_nmos w=6u l=0.13u ng=2
xm_replica_source_switch source_gate early_gate_n replica_source_tap vdd sg13_lv_pmos w=12u l=0.13u ng=3
xm_replica_source_dump source_gate early_gate_p replica_source_tap vdd sg13_lv_pmos w=12u l=0.13u ng=3
xm_replica_sink_select replica_sink_tap vdd replica_sink_common vss sg13_lv_nmos w=2u l=0.13u ; a third of a select, since a quarter gave 2.88 % mismatch at slow against 2.64 %
xm_replica_source_select replica_source_tap vss replica_source_common vdd sg13_lv_pmos w=4u l=0.13u
xm_replica_source replica_source_common source_gate vdd vdd sg13_lv_pmos w=18.5u l=1u ng=2 ; two of the source's eight fingers

* select lines
* hold_buf and hold_inv drive the selects, ties and compensation alike. hold_inv passes through an always-on
* pass gate in place of a second inverter, so the two lines switch together two gate delays after pd_hold.
xm_hold_x_n hold_x pd_hold vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; a fan-out of two into hold_buf
xm_hold_x_p hold_x pd_hold vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xm_hold_buf_n hold_buf hold_x vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ; 34 um of gate and 24 fF on each select line
xm_hold_buf_p hold_buf hold_x vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xm_hold_y_n hold_y pd_hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; drives hold_inv's load through the pass gate
xm_hold_y_p hold_y pd_hold vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xm_hold_pass_n hold_y vdd hold_inv vss sg13_lv_nmos w=12u l=0.13u ng=3 ; hold_buf's size, so hold_inv switches within 7 ps of hold_buf
xm_hold_pass_p hold_y vss hold_inv vdd sg13_lv_pmos w=24u l=0.13u ng=6

* rest level
* Idle taps are tied to rest, not to dump. Tied to dump, their charge at each hold edge moved dump, and the
* dump shift and servo gates carried it into vctrl.
xr_rest dump rest vss rhigh w=0.5u l=18u ; about 50 kohm, no DC current
xc_rest rest vss cap_cmim w=26u l=26u ; 1 pF, so the edge charge reaches dump over 50 ns

* servo targets, 0.25 and 0.78 of vdd
xr_target_1 vdd target_p vss rppd w=1u l=52.8u
xr_target_2 target_p target_n vss rppd w=1u l=127.2u
xr_target_3 target_n vss vss rppd w=1u l=60u

* servo bias
xm_servo_bias_n servo_pbias nbias vss vss sg13_lv_nmos w=2u l=1u
xm_servo_bias_p servo_pbias servo_pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Hold the sink common node at target_n by the late shift current, in a loop near 1 us. The trim reaches the
* sinks through two mirrors, so the loop gain is twice that of the MOS trim sinks before them.
xm_late_servo_tail late_servo_top servo_pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm_late_servo_a late_servo_mirror sink_common late_servo_top vdd sg13_lv_pmos w=4u l=1u
xm_late_servo_b late_servo target_n late_servo_top vdd sg13_lv_pmos w=4u l=1u
xm_late_servo_mirror late_servo_mirror late_servo_mirror vss vss sg13_lv_nmos w=1u l=2u
xm_late_servo_load late_servo late_servo_mirror vss vss sg13_lv_nmos w=1u l=2u
xc_late_servo late_servo vss cap_cmim w=25u l=25u

* Hold the source common node at target_p by the early shift current. The trim mirror has a high gain, so
* a 1 uA tail and a large capacitor keep the loop near 10 MHz, under the pole of the shift resistor and the
* bypass capacitor at about 45 MHz.
xm_early_servo_tail early_servo_bottom nbias vss vss sg13_lv_nmos w=1u l=10u ; 1 uA
xm_early_servo_a early_servo_mirror target_p early_servo_bottom vss sg13_lv_nmos w=1u l=2u ; narrow, so the tail sits low enough for the output to reach the trim it needs
xm_early_servo_b early_servo source_common early_servo_bottom vss sg13_lv_nmos w=1u l=2u
xm_early_servo_mirror early_servo_mirror early_servo_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xm_early_servo_load early_servo early_servo_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xc_early_servo early_servo vss cap_cmim w=35u l=35u

* Hold the dump node at vctrl
* A follower keeps the node low-impedance through every steer, and a servo sets the follower current so that
* the node sits at vctrl whatever the follower's body effect and corner. The shift and the servo tail are fed
* from vcml, because the follower gate and the servo tail sit 0.4 to 0.5 V above vctrl, too close to vdd
* for a current source at V_hi.
xr_dump_bias vcml dump_gate vss rhigh w=0.5u l=26u ; about 18 uA
xm_dump_shift vss vctrl dump_gate dump_gate sg13_lv_pmos w=8u l=0.5u ng=2 ; own well, one follower Vgs above vctrl
xm_dump_follower vdd dump_gate dump vss sg13_lv_nmos w=40u l=1u ng=8 ; 180 to 470 uA idle, so it still conducts when the sink pulses alone
xm_dump_sink dump dump_servo vss vss sg13_lv_nmos w=20u l=1u ng=10 ; 180 to 470 uA with the gate inside the servo's output range
xc_dump dump vss cap_cmim w=35u l=35u ; 1.8 pF, which cut the hold edges' kick into vctrl to a third of what 0.34 pF let through with the taps on dump

* dump servo
xr_dump_servo_tail vcml dump_servo_tail vss rhigh w=0.5u l=65u ; about 7 uA
xm_dump_servo_a dump_servo_mirror dump dump_servo_tail dump_servo_tail sg13_lv_pmos w=8u l=1u ng=2 ; own well
xm_dump_servo_b dump_servo vctrl dump_servo_tail dump_servo_tail sg13_lv_pmos w=8u l=1u ng=2
xm_dump_servo_mirror dump_servo_mirror dump_servo_mirror vss vss sg13_lv_nmos w=2u l=2u
xm_dump_servo_load dump_servo dump_servo_mirror vss vss sg13_lv_nmos w=2u l=2u
xc_dump_servo dump_servo vss cap_cmim w=8u l=8u ; with the sink gate, a loop near 50 MHz

* Balance the late shift drops
* Mismatch of the two shift resistors and their sinks moved one gate's idle level against the other's by up
* to 0.2 V, and the steering crossover with it. A slow servo lifts the p sink's base until both resistors
* drop the same voltage. Each sense node takes one emitter and the opposite gate, so the pulses cancel in it and
* only the difference of the two drops remains.
xr_late_base_p late_sink_bias late_base_p vss rppd w=1u l=52u ; about 16 kohm, so 1 uA of lift raises a base 16 mV
xr_late_base_n late_sink_bias late_base_n vss rppd w=1u l=52u
xr_late_base_diode late_sink_bias late_base_diode vss rppd w=1u l=52u
xm_late_lift_p late_base_p late_balance vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ; eight times the fixed lifts, so the servo reaches 0 to several uA
xm_late_lift_n late_base_n servo_pbias vdd vdd sg13_lv_pmos w=2u l=4u ; about 1 uA, the p lift's middle
xm_late_lift_diode late_base_diode servo_pbias vdd vdd sg13_lv_pmos w=2u l=4u ; the n lift, so the diode sets the sinks' current
xc_late_base_pair late_base_p late_base_n cap_cmim w=26u l=26u ; 1 pF across the bases takes the gates' opposite edges through the collector-base capacitance
xc_late_base_diode late_base_diode vss cap_cmim w=11.5u l=11.5u ; 0.2 pF holds the diode's base against the same edges
xr_late_sense_1 late_emitter_p late_sense_1 vss rppd w=0.5u l=50u ; each arm 500 um, about 0.3 Mohm and 2 uA, 1 % of the shift current
xr_late_sense_1_far late_sense_1 late_sense_a vss rppd w=0.5u l=450u
xr_late_sense_2 late_gate_n late_sense_2 vss rppd w=0.5u l=50u
xr_late_sense_2_far late_sense_2 late_sense_a vss rppd w=0.5u l=450u
xr_late_sense_3 late_sense_a vss vss rppd w=0.5u l=500u ; a third of the two nodes' sum, inside the pair's input range
xr_late_sense_4 late_emitter_n late_sense_4 vss rppd w=0.5u l=50u
xr_late_sense_4_far late_sense_4 late_sense_b vss rppd w=0.5u l=450u
xr_late_sense_5 late_gate_p late_sense_5 vss rppd w=0.5u l=50u
xr_late_sense_5_far late_sense_5 late_sense_b vss rppd w=0.5u l=450u
xr_late_sense_6 late_sense_b vss vss rppd w=0.5u l=500u
xm_late_balance_tail late_balance_bottom nbias vss vss sg13_lv_nmos w=1u l=80u ; about 0.12 uA into the 2 pF below, since at 0.5 uA the early servo rang at 1.6 MHz at fast
xm_late_balance_a late_balance_mirror late_sense_a late_balance_bottom vss sg13_lv_nmos w=12u l=12u ng=2 ; 144 um2 a device, so its own offset is about 1 mV of drop
xm_late_balance_b late_balance late_sense_b late_balance_bottom vss sg13_lv_nmos w=12u l=12u ng=2
xm_late_balance_mirror late_balance_mirror late_balance_mirror vdd vdd sg13_lv_pmos w=12u l=12u ng=2 ; the pair's area, for the same reason
xm_late_balance_load late_balance late_balance_mirror vdd vdd sg13_lv_pmos w=12u l=12u ng=2
xc_late_balance late_balance vss cap_cmim w=36u l=36u ; 2 pF, so the servo follows the drops' mean and not the pulses

* Balance the early shift drops
xr_early_base_p early_sink_bias early_base_p vss rppd w=1u l=52u ; as on the late side
xr_early_base_n early_sink_bias early_base_n vss rppd w=1u l=52u
xr_early_base_diode early_sink_bias early_base_diode vss rppd w=1u l=52u
xm_early_lift_p early_base_p early_balance vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xm_early_lift_n early_base_n servo_pbias vdd vdd sg13_lv_pmos w=2u l=4u
xm_early_lift_diode early_base_diode servo_pbias vdd vdd sg13_lv_pmos w=2u l=4u
xc_early_base_pair early_base_p early_base_n cap_cmim w=26u l=26u
xc_early_base_diode early_base_diode vss cap_cmim w=11.5u l=11.5u
xr_early_sense_1 early_emitter_p early_sense_1 vss rppd w=0.5u l=50u ; each arm 750 um, about 1.6 uA
xr_early_sense_1_far early_sense_1 early_sense_a vss rppd w=0.5u l=700u
xr_early_sense_2 early_gate_n early_sense_2 vss rppd w=0.5u l=50u
xr_early_sense_2_far early_sense_2 early_sense_a vss rppd w=0.5u l=700u
xr_early_sense_3 early_sense_a vss vss rppd w=0.5u l=750u
xr_early_sense_4 early_emitter_n early_sense_4 vss rppd w=0.5u l=50u
xr_early_sense_4_far early_sense_4 early_sense_b vss rppd w=0.5u l=700u
xr_early_sense_5 early_gate_p early_sense_5 vss rppd w=0.5u l=50u
xr_early_sense_5_far early_sense_5 early_sense_b vss rppd w=0.5u l=700u
xr_early_sense_6 early_sense_b vss vss rppd w=0.5u l=750u
xm_early_balance_tail early_balance_bottom nbias vss vss sg13_lv_nmos w=1u l=80u
xm_early_balance_a early_balance_mirror early_sense_a early_balance_bottom vss sg13_lv_nmos w=12u l=12u ng=2
xm_early_balance_b early_balance early_sense_b early_balance_bottom vss sg13_lv_nmos w=12u l=12u ng=2
xm_early_balance_mirror early_balance_mirror early_balance_mirror vdd vdd sg13_lv_pmos w=12u l=12u ng=2
xm_early_balance_load early_balance early_balance_mirror vdd vdd sg13_lv_pmos w=12u l=12u ng=2
xc_early_balance early_balance vss cap_cmim w=36u l=36u

* integrator
xc_integrator vctrl vss cap_cmim w=23.2u l=23.2u ; 0.81 pF, the switch drains and the gates on vctrl add 0.07 pF at tt

* wire
c_wire_vctrl vctrl vss 10f
.ends charge_pump
