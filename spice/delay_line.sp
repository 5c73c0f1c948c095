* Four-stage CML delay line

* One CML delay stage with a triode PMOS load
.subckt line_stage in_p in_n out_p out_n itail_in load_gate vcml vdd vss

* switching pair and cascode
xq_a out_n in_p emitter vss npn13G2 Nx=1 ; two thirds of peak fT at 0.4 mA, least capacitance, tables/npn13g2.csv
xq_b out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1

* tail
xn_tail source itail_in vss vss sg13_lv_nmos w=8.6u l=0.35u ng=2 ; 44 uA/um at band 0, an eighth of the L=1u gate area for the lag

* loads
xp_a out_n load_gate vcml vcml sg13_lv_pmos w=3u l=0.13u ng=2 ; triode, 1.1 V gate drive at 380 uA in the slow corner
xp_b out_p load_gate vcml vcml sg13_lv_pmos w=3u l=0.13u ng=2
* Let the 2.3 kohm rppd carry most of the load, so that the PMOS share, and with it the
* load's shape, changes less from band to band. The delay then follows 1/I closer and the
* delay span of each band stays near the current's. It stays 15 % above the swing over the
* least current of every corner, where the replica still needs some PMOS to regulate.
xr_a vcml out_n vss rppd w=1u l=8.5u
xr_b vcml out_p vss rppd w=1u l=8.5u
xc_a out_n vcml cap_cmim w=6.9u l=6.9u ; 72 fF, centres 1.5 to 2.0 GHz in the bands at every corner with the drawn wires
xc_b out_p vcml cap_cmim w=6.9u l=6.9u
.ends line_stage

.subckt delay_line in_p in_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ itail_in vcml vdd vss

* tail current reference
* Cascode the diode with an npn on vdd, as every tail is, so that the diode and the tails sit at
* the same drain voltage. At L=0.35u the tails would otherwise lose current as it rises, and the
* delay span of the fast bands would shrink. itail_in reaches 0.70 V at band 0 in the slow corner.
xq_tail_diode_cascode itail_in vdd diode_source vss npn13G2 Nx=1
xn_tail_diode diode_source itail_in vss vss sg13_lv_nmos w=8.6u l=0.35u ng=2 ; same as a tail, short for the lag

* tap 0 driver, the same stage as the line's
xstage0 in_p in_n tap0_p tap0_n itail_in load_gate vcml vdd vss line_stage

* line
* Odd stages take both sides exchanged, as drawn, so every tap wire runs straight along its
* own side of the row. A stage is symmetric, so the taps are those of the plain chain.
xstage1 tap0_n tap0_p tap1_n tap1_p itail_in load_gate vcml vdd vss line_stage
xstage2 tap1_p tap1_n tap2_p tap2_n itail_in load_gate vcml vdd vss line_stage
xstage3 tap2_n tap2_p tap3_n tap3_p itail_in load_gate vcml vdd vss line_stage
xstage4 tap3_p tap3_n tap4_p tap4_n itail_in load_gate vcml vdd vss line_stage

* tap 4 load, a dummy fifth stage
* Load its outputs as a tap is loaded (next stage, phase buffer input and wire), so that they
* swing as a tap does and its input capacitance, Miller part included, is a stage's.
xstage5 tap4_n tap4_p dummy_n dummy_p itail_in load_gate vcml vdd vss line_stage
xc_dummy_p dummy_p vss cap_cmim w=2.8u l=2.8u ; 13 fF, its delay equals a stage's within 0.1 ps
xc_dummy_n dummy_n vss cap_cmim w=2.8u l=2.8u

* replica of a half stage at half current
xp_replica replica_drain load_gate vcml vcml sg13_lv_pmos w=1.5u l=0.13u
xr_replica_a vcml replica_middle vss rppd w=1u l=8.5u
xr_replica_b replica_middle replica_drain vss rppd w=1u l=8.5u
* Hold the cascode collector one Vbe below the load, as in a stage, to keep its Vce under 1.6 V.
xq_replica_pair replica_drain vcml replica_emitter vss npn13G2 Nx=1
xq_replica_cascode replica_emitter vdd replica_source vss npn13G2 Nx=1
xn_replica_tail replica_source itail_in vss vss sg13_lv_nmos w=4.3u l=0.35u ng=1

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
xc_compensation compensation vcml cap_cmim w=5u l=5u ; 37 fF, the smaller PMOS loads allow it, replica step 0.5 ns at slow

.ends delay_line
