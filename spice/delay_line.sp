* Four-stage CML delay line

* One CML delay stage with a triode PMOS load
.subckt line_stage in_p in_n out_p out_n itail_in load_gate cascode_base vcml vss

* switching pair and cascode
xq_a out_n in_p emitter vss npn13G2 Nx=1 ; two thirds of peak fT at 0.4 mA, least capacitance, tables/npn13g2.csv
xq_b out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter cascode_base source vss npn13G2 Nx=1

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
+ itail_in iswing_in vcml vdd vss

* tail current reference
xn_tail_diode itail_in itail_in vss vss sg13_lv_nmos w=8.6u l=0.35u ng=2 ; same as a tail, short for the lag

* cascode base, one Vbe above the tail gate
* Bias the cascodes one Vbe above itail_in, so every tail sits at the diode's drain voltage. Don't cascode
* the diode from vdd instead: with its collector at the gate that npn saturates when hot, and its base
* current reaches the tails (a fifth of their current at fast, 125 C and vdd 1.26 V).
xn_bias_copy bias_copy_source itail_in vss vss sg13_lv_nmos w=4.3u l=0.35u ; one tail finger, half the diode's current
xq_bias_copy_cascode bias_mirror vdd bias_copy_source vss npn13G2 Nx=1
xp_bias_diode bias_mirror bias_mirror vcml vcml sg13_hv_pmos w=40u l=0.45u ng=8 ; 1.1 V Vsg, the copy cascode under 1.6 V
xp_bias_copy cascode_base bias_mirror vcml vcml sg13_hv_pmos w=40u l=0.45u ng=8
xq_cascode_bias cascode_base cascode_base bias_emitter vss npn13G2 Nx=1
xn_cascode_bias bias_emitter bias_emitter vss vss sg13_lv_nmos w=4.3u l=0.35u ; the diode's density, at itail_in
xc_cascode_base cascode_base vss cap_cmim w=10u l=10u

* tap 0 driver, the same stage as the line's
xstage0 in_p in_n tap0_p tap0_n itail_in load_gate cascode_base vcml vss line_stage

* line
* Odd stages take both sides exchanged, as drawn, so every tap wire runs straight along its
* own side of the row. A stage is symmetric, so the taps are those of the plain chain.
xstage1 tap0_n tap0_p tap1_n tap1_p itail_in load_gate cascode_base vcml vss line_stage
xstage2 tap1_p tap1_n tap2_p tap2_n itail_in load_gate cascode_base vcml vss line_stage
xstage3 tap2_n tap2_p tap3_n tap3_p itail_in load_gate cascode_base vcml vss line_stage
xstage4 tap3_p tap3_n tap4_p tap4_n itail_in load_gate cascode_base vcml vss line_stage

* tap 4 load, a dummy fifth stage
* Load its outputs as a tap is loaded (next stage, phase buffer input and wire), so that they
* swing as a tap does and its input capacitance, Miller part included, is a stage's.
xstage5 tap4_n tap4_p dummy_n dummy_p itail_in load_gate cascode_base vcml vss line_stage
xc_dummy_p dummy_p vss cap_cmim w=2.8u l=2.8u ; 13 fF, its delay equals a stage's within 0.1 ps
xc_dummy_n dummy_n vss cap_cmim w=2.8u l=2.8u

* replica of a half stage at half current
xp_replica replica_drain load_gate vcml vcml sg13_lv_pmos w=1.5u l=0.13u
xr_replica_a vcml replica_middle vss rppd w=1u l=8.5u
xr_replica_b replica_middle replica_drain vss rppd w=1u l=8.5u
* Hold the cascode collector one Vbe below the load, as in a stage, to keep its Vce under 1.6 V.
xq_replica_pair replica_drain vcml replica_emitter vss npn13G2 Nx=1
xq_replica_cascode replica_emitter cascode_base replica_source vss npn13G2 Nx=1
xn_replica_tail replica_source itail_in vss vss sg13_lv_nmos w=4.3u l=0.35u ng=1

* swing reference
* Draw iswing_in, a fixed copy of the bias's unit current, through three rppd units from vcml,
* so that the swing to tail current ratio is a ratio of like resistors and no supply moves the delay.
xr_top1 vcml reference_1 vss rppd w=1u l=7u
xr_top2 reference_1 reference_2 vss rppd w=1u l=7u
xr_top3 reference_2 swing_reference vss rppd w=1u l=7u
xc_reference swing_reference vcml cap_cmim w=10u l=10u

* swing current sink
* Five more units drop 0.45 V, so the sink's cascode stays under its 1.6 V rating at vcml 2.625 V.
xr_drop1 swing_reference drop_1 vss rppd w=1u l=7u
xr_drop2 drop_1 drop_2 vss rppd w=1u l=7u
xr_drop3 drop_2 drop_3 vss rppd w=1u l=7u
xr_drop4 drop_3 drop_4 vss rppd w=1u l=7u
xr_drop5 drop_4 swing_collector vss rppd w=1u l=7u
xq_swing_cascode swing_collector cascode_base swing_sink vss npn13G2 Nx=1 ; holds the sink's drain near the diode's
xn_swing_sink swing_sink iswing_in vss vss sg13_lv_nmos w=10u l=4u ng=2 ; long, for the drain offset from the diode
xn_swing_diode iswing_in iswing_in vss vss sg13_lv_nmos w=10u l=4u ng=2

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
