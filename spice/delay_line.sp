* Four-stage CML delay line

.subckt delay_line tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail_in vcml vdd vss

* tail current reference
* Run the mirror at 17 uA/um, not 10, to cut the gate area on itail_in. Its pole is most of the
* delay lag, and itail_in still stays at 0.62 V or less at 400 uA in the slow corner.
xn_tail_diode itail_in itail_in vss vss sg13_lv_nmos w=24u l=1u ng=4 ; gm/ID 6 at L=1u, tables/mos_sg13_lv_nmos.csv

* stage 1
xq_stage1_a tap1_n tap0_p emitter1 vss npn13G2 Nx=1 ; two thirds of peak fT at 0.4 mA, least capacitance, tables/npn13g2.csv
xq_stage1_b tap1_p tap0_n emitter1 vss npn13G2 Nx=1
xq_stage1_cascode emitter1 vdd source1 vss npn13G2 Nx=1
xn_stage1_tail source1 itail_in vss vss sg13_lv_nmos w=24.5u l=1u ng=4 ; 2 % wider than the diode for the lower drain voltage
xp_stage1_a tap1_n load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2 ; triode, 0.3 V at 400 uA with 1.0 V gate drive, own triode sweep
xp_stage1_b tap1_p load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
* Keep 4 kohm across each triode load. It bounds the replica loop gain where the PMOS nears
* saturation (fast corner, low current) and lowers the gate drive needed at the slow corner.
xr_stage1_a vcml tap1_n vss rppd w=1u l=15u
xr_stage1_b vcml tap1_p vss rppd w=1u l=15u
xc_stage1_a tap1_n vcml cap_cmim w=5.5u l=5.5u ; 45 fF plus the tap load gives 47 ps a stage, tables/cml_delay.csv
xc_stage1_b tap1_p vcml cap_cmim w=5.5u l=5.5u

* stage 2
xq_stage2_a tap2_n tap1_p emitter2 vss npn13G2 Nx=1
xq_stage2_b tap2_p tap1_n emitter2 vss npn13G2 Nx=1
xq_stage2_cascode emitter2 vdd source2 vss npn13G2 Nx=1
xn_stage2_tail source2 itail_in vss vss sg13_lv_nmos w=24.5u l=1u ng=4
xp_stage2_a tap2_n load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xp_stage2_b tap2_p load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xr_stage2_a vcml tap2_n vss rppd w=1u l=15u
xr_stage2_b vcml tap2_p vss rppd w=1u l=15u
xc_stage2_a tap2_n vcml cap_cmim w=5.5u l=5.5u
xc_stage2_b tap2_p vcml cap_cmim w=5.5u l=5.5u

* stage 3
xq_stage3_a tap3_n tap2_p emitter3 vss npn13G2 Nx=1
xq_stage3_b tap3_p tap2_n emitter3 vss npn13G2 Nx=1
xq_stage3_cascode emitter3 vdd source3 vss npn13G2 Nx=1
xn_stage3_tail source3 itail_in vss vss sg13_lv_nmos w=24.5u l=1u ng=4
xp_stage3_a tap3_n load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xp_stage3_b tap3_p load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xr_stage3_a vcml tap3_n vss rppd w=1u l=15u
xr_stage3_b vcml tap3_p vss rppd w=1u l=15u
xc_stage3_a tap3_n vcml cap_cmim w=5.5u l=5.5u
xc_stage3_b tap3_p vcml cap_cmim w=5.5u l=5.5u

* stage 4
xq_stage4_a tap4_n tap3_p emitter4 vss npn13G2 Nx=1
xq_stage4_b tap4_p tap3_n emitter4 vss npn13G2 Nx=1
xq_stage4_cascode emitter4 vdd source4 vss npn13G2 Nx=1
xn_stage4_tail source4 itail_in vss vss sg13_lv_nmos w=24.5u l=1u ng=4
xp_stage4_a tap4_n load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xp_stage4_b tap4_p load_gate vcml vcml sg13_lv_pmos w=4u l=0.13u ng=2
xr_stage4_a vcml tap4_n vss rppd w=1u l=15u
xr_stage4_b vcml tap4_p vss rppd w=1u l=15u
xc_stage4_a tap4_n vcml cap_cmim w=5.5u l=5.5u
xc_stage4_b tap4_p vcml cap_cmim w=5.5u l=5.5u

* replica of a half stage at half current
xp_replica replica_drain load_gate vcml vcml sg13_lv_pmos w=2u l=0.13u
xr_replica_a vcml replica_middle vss rppd w=1u l=15u
xr_replica_b replica_middle replica_drain vss rppd w=1u l=15u
* Hold the cascode collector one Vbe below the load, as in a stage, to keep its Vce under 1.6 V.
xq_replica_pair replica_drain vcml replica_emitter vss npn13G2 Nx=1
xq_replica_cascode replica_emitter vdd replica_source vss npn13G2 Nx=1
xn_replica_tail replica_source itail_in vss vss sg13_lv_nmos w=12.25u l=1u ng=2

* swing reference
* Take 3 of 25 equal rppd units from vcml, so the swing is 0.12 vcml. A ratio of like resistors
* holds over process and temperature, and the 5 % vcml spread moves the delay the way the band
* margins need (285 mV at slow, 315 mV at fast).
xr_top1 vcml reference_1 vss rppd w=1u l=7u
xr_top2 reference_1 reference_2 vss rppd w=1u l=7u
xr_top3 reference_2 swing_reference vss rppd w=1u l=7u
xr_bottom1 swing_reference bottom_1 vss rppd w=1u l=7u
xr_bottom2 bottom_1 bottom_2 vss rppd w=1u l=7u
xr_bottom3 bottom_2 bottom_3 vss rppd w=1u l=7u
xr_bottom4 bottom_3 bottom_4 vss rppd w=1u l=7u
xr_bottom5 bottom_4 bottom_5 vss rppd w=1u l=7u
xr_bottom6 bottom_5 bottom_6 vss rppd w=1u l=7u
xr_bottom7 bottom_6 bottom_7 vss rppd w=1u l=7u
xr_bottom8 bottom_7 bottom_8 vss rppd w=1u l=7u
xr_bottom9 bottom_8 bottom_9 vss rppd w=1u l=7u
xr_bottom10 bottom_9 bottom_10 vss rppd w=1u l=7u
xr_bottom11 bottom_10 bottom_11 vss rppd w=1u l=7u
xr_bottom12 bottom_11 bottom_12 vss rppd w=1u l=7u
xr_bottom13 bottom_12 bottom_13 vss rppd w=1u l=7u
xr_bottom14 bottom_13 bottom_14 vss rppd w=1u l=7u
xr_bottom15 bottom_14 bottom_15 vss rppd w=1u l=7u
xr_bottom16 bottom_15 bottom_16 vss rppd w=1u l=7u
xr_bottom17 bottom_16 bottom_17 vss rppd w=1u l=7u
xr_bottom18 bottom_17 bottom_18 vss rppd w=1u l=7u
xr_bottom19 bottom_18 bottom_19 vss rppd w=1u l=7u
xr_bottom20 bottom_19 bottom_20 vss rppd w=1u l=7u
xr_bottom21 bottom_20 bottom_21 vss rppd w=1u l=7u
xr_bottom22 bottom_21 vss vss rppd w=1u l=7u
xc_reference swing_reference vcml cap_cmim w=10u l=10u

* amplifier bias
xr_bias vdd amp_bias vss rhigh w=1u l=14u
xn_bias_diode amp_bias amp_bias vss vss sg13_lv_nmos w=4u l=1u
xn_amp_tail amp_tail amp_bias vss vss sg13_lv_nmos w=14u l=1u ng=2

* level shift
xq_follower_sense vcml replica_drain sense_shifted vss npn13G2 Nx=1
xr_follower_sense sense_shifted vss vss rhigh w=0.5u l=10u
xq_follower_reference vcml swing_reference reference_shifted vss npn13G2 Nx=1
xr_follower_reference reference_shifted vss vss rhigh w=0.5u l=10u

* error amplifier
* Degenerate the pair with 0.5 kohm to narrow the loop bandwidth spread from -40 to 125 C.
xq_amp_sense mirror_gate sense_shifted emitter_sense vss npn13G2 Nx=1
xq_amp_reference load_gate reference_shifted emitter_reference vss npn13G2 Nx=1
xr_emitter_sense emitter_sense amp_tail vss rppd w=1u l=1.7u
xr_emitter_reference emitter_reference amp_tail vss rppd w=1u l=1.7u
xp_mirror_diode mirror_gate mirror_gate vcml vcml sg13_lv_pmos w=2u l=0.5u
xp_mirror_out load_gate mirror_gate vcml vcml sg13_lv_pmos w=2u l=0.5u

* loop compensation
xr_compensation load_gate compensation vss rppd w=1u l=5u
xc_compensation compensation vcml cap_cmim w=7u l=7u

* wire
c_wire_tap0_p tap0_p vss 10f
c_wire_tap0_n tap0_n vss 10f
c_wire_tap1_p tap1_p vss 10f
c_wire_tap1_n tap1_n vss 10f
c_wire_tap2_p tap2_p vss 10f
c_wire_tap2_n tap2_n vss 10f
c_wire_tap3_p tap3_p vss 10f
c_wire_tap3_n tap3_n vss 10f
c_wire_tap4_p tap4_p vss 10f
c_wire_tap4_n tap4_n vss 10f
c_wire_itail itail_in vss 10f

.ends delay_line
