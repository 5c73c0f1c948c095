* Cascoded steering charge pump
.subckt charge_pump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd vss

* input followers on vcml
xq_late_follower_p vcml late_p late_emitter_p vss npn13G2 Nx=1 ; 2.5 V collector keeps Vce near 0.9 V
xq_late_follower_n vcml late_n late_emitter_n vss npn13G2 Nx=1
xq_early_follower_p vcml early_p early_emitter_p vss npn13G2 Nx=1
xq_early_follower_n vcml early_n early_emitter_n vss npn13G2 Nx=1

* Pull the follower emitters down hard. The shift current alone slews the bypass capacitors too slowly for
* the 70 ps pulses of lock. The cascodes keep the sources under their rating.
xq_late_pull_p late_emitter_p vdd late_pull_p vss npn13G2 Nx=1
xm_late_pull_p late_pull_p nbias vss vss sg13_lv_nmos w=50u l=1u ng=25 ; 500 uA at 10 uA/um
xq_late_pull_n late_emitter_n vdd late_pull_n vss npn13G2 Nx=1
xm_late_pull_n late_pull_n nbias vss vss sg13_lv_nmos w=50u l=1u ng=25
xq_early_pull_p early_emitter_p vdd early_pull_p vss npn13G2 Nx=1
xm_early_pull_p early_pull_p nbias vss vss sg13_lv_nmos w=50u l=1u ng=25
xq_early_pull_n early_emitter_n vdd early_pull_n vss npn13G2 Nx=1
xm_early_pull_n early_pull_n nbias vss vss sg13_lv_nmos w=50u l=1u ng=25

* Shift the late pair down to the sink switches. The resistor drop is set by the servo current and the
* bypass capacitor carries the edges, so the full 300 mV swing reaches the gates.
xr_late_shift_p late_emitter_p late_gate_p vss rppd w=1u l=18u ; about 5.5 kohm, 0.85 V at 150 uA
xr_late_shift_n late_emitter_n late_gate_n vss rppd w=1u l=18u
xc_late_bypass_p late_emitter_p late_gate_p cap_cmim w=12u l=12u ; ten times the switch gate
xc_late_bypass_n late_emitter_n late_gate_n cap_cmim w=12u l=12u
xm_late_fixed_p late_gate_p nbias vss vss sg13_lv_nmos w=10u l=1u ng=5 ; 100 uA floor keeps the gate below 1.2 V before the servo settles
xm_late_fixed_n late_gate_n nbias vss vss sg13_lv_nmos w=10u l=1u ng=5
xm_late_shift_p late_gate_p late_servo vss vss sg13_lv_nmos w=4u l=1u ng=2 ; servo trim, about 50 uA
xm_late_shift_n late_gate_n late_servo vss vss sg13_lv_nmos w=4u l=1u ng=2

* Shift the early pair further, to the source switches
xr_early_shift_p early_emitter_p early_gate_p vss rppd w=1u l=27u ; about 8.2 kohm, 1.25 V at 150 uA
xr_early_shift_n early_emitter_n early_gate_n vss rppd w=1u l=27u
xc_early_bypass_p early_emitter_p early_gate_p cap_cmim w=18u l=18u ; six times the source switch gate
xc_early_bypass_n early_emitter_n early_gate_n cap_cmim w=18u l=18u
xm_early_fixed_p early_gate_p nbias vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 80 uA floor keeps the gate below 0.9 V before the servo settles
xm_early_fixed_n early_gate_n nbias vss vss sg13_lv_nmos w=8u l=1u ng=4
xm_early_shift_p early_gate_p early_servo vss vss sg13_lv_nmos w=1.5u l=1u ; servo trim inside its output range, tables/mos_lv_nmos.csv
xm_early_shift_n early_gate_n early_servo vss vss sg13_lv_nmos w=1.5u l=1u

* Dump the idle currents into the rails. Both switches of a pair stay saturated, so the common node
* does not move when the current is steered, and no dummy node or replica amplifier is needed.

* sink side, steered by late
xm_sink_switch vctrl late_gate_p sink_common vss sg13_lv_nmos w=16u l=0.13u ng=4 ; Vgs near Vth, so the common node sits 0.3 V under the gates
xm_sink_dump vdd late_gate_n sink_common vss sg13_lv_nmos w=16u l=0.13u ng=4
xm_sink_hold vdd pd_hold sink_common vss sg13_lv_nmos w=16u l=0.13u ng=4 ; a full 1.2 V gate takes the whole current
xm_sink_source sink_common nbias vss vss sg13_lv_nmos w=21.6u l=1u ng=12 ; 175 uA at Vds 0.3 V

* source side, steered by early
xm_source_switch vctrl early_gate_n source_common vdd sg13_lv_pmos w=32u l=0.13u ng=8
xm_source_dump vss early_gate_p source_common vdd sg13_lv_pmos w=32u l=0.13u ng=8
xm_source_hold vss hold_n source_common vdd sg13_lv_pmos w=32u l=0.13u ng=8
xm_source_source source_common source_gate vdd vdd sg13_lv_pmos w=148u l=2u ng=16 ; 175 uA at Vds 0.3 V

* source mirror reference
xm_reference_sink source_gate nbias vss vss sg13_lv_nmos w=19u l=1u ng=10
xm_reference_diode source_gate source_gate vdd vdd sg13_lv_pmos w=140u l=2u ng=14

* hold inverter
xm_hold_n hold_n pd_hold vss vss sg13_lv_nmos w=1u l=0.13u
xm_hold_p hold_n pd_hold vdd vdd sg13_lv_pmos w=2u l=0.13u

* servo targets, 0.25 and 0.78 of vdd
xr_target_1 vdd target_p vss rppd w=1u l=52.8u
xr_target_2 target_p target_n vss rppd w=1u l=127.2u
xr_target_3 target_n vss vss rppd w=1u l=60u

* servo bias
xm_servo_bias_n servo_pbias nbias vss vss sg13_lv_nmos w=2u l=1u
xm_servo_bias_p servo_pbias servo_pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Hold the sink common node at target_n by the late shift current. The loop is kept near 1 us so that a
* hold cycle, which lifts the common node, barely moves it.
xm_late_servo_tail late_servo_top servo_pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm_late_servo_a late_servo_mirror sink_common late_servo_top vdd sg13_lv_pmos w=4u l=1u
xm_late_servo_b late_servo target_n late_servo_top vdd sg13_lv_pmos w=4u l=1u
xm_late_servo_mirror late_servo_mirror late_servo_mirror vss vss sg13_lv_nmos w=1u l=2u
xm_late_servo_load late_servo late_servo_mirror vss vss sg13_lv_nmos w=1u l=2u
xc_late_servo late_servo vss cap_cmim w=25u l=25u

* Hold the source common node at target_p by the early shift current
xm_early_servo_tail early_servo_bottom nbias vss vss sg13_lv_nmos w=2u l=1u
xm_early_servo_a early_servo_mirror source_common early_servo_bottom vss sg13_lv_nmos w=20u l=0.5u ng=4 ; weak inversion leaves the drains room at a 0.9 V input
xm_early_servo_b early_servo target_p early_servo_bottom vss sg13_lv_nmos w=20u l=0.5u ng=4
xm_early_servo_mirror early_servo_mirror early_servo_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xm_early_servo_load early_servo early_servo_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xc_early_servo early_servo vss cap_cmim w=25u l=25u

* integrator
xc_integrator vctrl vss cap_cmim w=25.8u l=25.8u

* wire
c_wire_vctrl vctrl vss 10f
.ends charge_pump
