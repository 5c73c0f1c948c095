* CML phase detector with start-up mask and order sampler
.subckt pd ref_p ref_n fb_p fb_n smp_p smp_n pd_en late_p late_n early_p early_n order_ok nbias vcml vdd vss

* shift clocks to the lower level
xq_ref_follower_p vcml ref_p ref_follower_p_emitter vss npn13G2 Nx=1
xr_ref_follower_p ref_follower_p_emitter ref_shift_p vss rppd w=1u l=2.5u
xq_ref_follower_p_cascode ref_shift_p vdd ref_follower_p_tail vss npn13G2 Nx=1
xm_ref_follower_p ref_follower_p_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xq_ref_follower_n vcml ref_n ref_follower_n_emitter vss npn13G2 Nx=1
xr_ref_follower_n ref_follower_n_emitter ref_shift_n vss rppd w=1u l=2.5u
xq_ref_follower_n_cascode ref_shift_n vdd ref_follower_n_tail vss npn13G2 Nx=1
xm_ref_follower_n ref_follower_n_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xq_fb_follower_p vcml fb_p fb_follower_p_emitter vss npn13G2 Nx=1
xr_fb_follower_p fb_follower_p_emitter fb_shift_p vss rppd w=1u l=2.5u
xq_fb_follower_p_cascode fb_shift_p vdd fb_follower_p_tail vss npn13G2 Nx=1
xm_fb_follower_p fb_follower_p_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xq_fb_follower_n vcml fb_n fb_follower_n_emitter vss npn13G2 Nx=1
xr_fb_follower_n fb_follower_n_emitter fb_shift_n vss rppd w=1u l=2.5u
xq_fb_follower_n_cascode fb_shift_n vdd fb_follower_n_tail vss npn13G2 Nx=1
xm_fb_follower_n fb_follower_n_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* reference flip-flop
xr_ref_master_p vcml ref_master_p vss rppd w=1u l=5.4u ; 300 mV at 200 uA
xr_ref_master_n vcml ref_master_n vss rppd w=1u l=5.4u
xq_ref_master_track ref_master_n vcml ref_master_track vss npn13G2 Nx=1
xq_ref_master_hold_p ref_master_n ref_master_p ref_master_hold vss npn13G2 Nx=1
xq_ref_master_hold_n ref_master_p ref_master_n ref_master_hold vss npn13G2 Nx=1
xq_ref_master_clock_track ref_master_track ref_shift_n ref_master_tail vss npn13G2 Nx=1
xq_ref_master_clock_hold ref_master_hold ref_shift_p ref_master_tail vss npn13G2 Nx=1
xq_ref_master_clear_cascode ref_master_p vcml ref_master_clear vss npn13G2 Nx=1 ; keeps the clear devices below 1.6 V
xq_ref_master_clear_reset ref_master_clear reset_shift ref_master_tail vss npn13G2 Nx=1
xq_ref_master_clear_hold ref_master_clear hold_shift ref_master_tail vss npn13G2 Nx=1
xm_ref_master ref_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 200 uA at 10 uA/um
xr_ref_slave_p vcml ref_slave_p vss rppd w=1u l=5.4u
xr_ref_slave_n vcml ref_slave_n vss rppd w=1u l=5.4u
xq_ref_slave_track_p ref_slave_n ref_master_p ref_slave_track vss npn13G2 Nx=1
xq_ref_slave_track_n ref_slave_p ref_master_n ref_slave_track vss npn13G2 Nx=1
xq_ref_slave_hold_p ref_slave_n ref_slave_p ref_slave_hold vss npn13G2 Nx=1
xq_ref_slave_hold_n ref_slave_p ref_slave_n ref_slave_hold vss npn13G2 Nx=1
xq_ref_slave_clock_track ref_slave_track ref_shift_p ref_slave_tail vss npn13G2 Nx=1
xq_ref_slave_clock_hold ref_slave_hold ref_shift_n ref_slave_tail vss npn13G2 Nx=1
xq_ref_slave_clear_cascode ref_slave_p vcml ref_slave_clear vss npn13G2 Nx=1
xq_ref_slave_clear_reset ref_slave_clear reset_shift ref_slave_tail vss npn13G2 Nx=1
xq_ref_slave_clear_hold ref_slave_clear hold_shift ref_slave_tail vss npn13G2 Nx=1
xm_ref_slave ref_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* feedback flip-flop
xr_fb_master_p vcml fb_master_p vss rppd w=1u l=5.4u
xr_fb_master_n vcml fb_master_n vss rppd w=1u l=5.4u
xq_fb_master_track fb_master_n vcml fb_master_track vss npn13G2 Nx=1
xq_fb_master_hold_p fb_master_n fb_master_p fb_master_hold vss npn13G2 Nx=1
xq_fb_master_hold_n fb_master_p fb_master_n fb_master_hold vss npn13G2 Nx=1
xq_fb_master_clock_track fb_master_track fb_shift_n fb_master_tail vss npn13G2 Nx=1
xq_fb_master_clock_hold fb_master_hold fb_shift_p fb_master_tail vss npn13G2 Nx=1
xq_fb_master_clear_cascode fb_master_p vcml fb_master_clear vss npn13G2 Nx=1
xq_fb_master_clear_reset fb_master_clear reset_shift fb_master_tail vss npn13G2 Nx=1
xq_fb_master_clear_hold fb_master_clear hold_shift fb_master_tail vss npn13G2 Nx=1
xm_fb_master fb_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_fb_slave_p vcml fb_slave_p vss rppd w=1u l=5.4u
xr_fb_slave_n vcml fb_slave_n vss rppd w=1u l=5.4u
xq_fb_slave_track_p fb_slave_n fb_master_p fb_slave_track vss npn13G2 Nx=1
xq_fb_slave_track_n fb_slave_p fb_master_n fb_slave_track vss npn13G2 Nx=1
xq_fb_slave_hold_p fb_slave_n fb_slave_p fb_slave_hold vss npn13G2 Nx=1
xq_fb_slave_hold_n fb_slave_p fb_slave_n fb_slave_hold vss npn13G2 Nx=1
xq_fb_slave_clock_track fb_slave_track fb_shift_p fb_slave_tail vss npn13G2 Nx=1
xq_fb_slave_clock_hold fb_slave_hold fb_shift_n fb_slave_tail vss npn13G2 Nx=1
xq_fb_slave_clear_cascode fb_slave_p vcml fb_slave_clear vss npn13G2 Nx=1
xq_fb_slave_clear_reset fb_slave_clear reset_shift fb_slave_tail vss npn13G2 Nx=1
xq_fb_slave_clear_hold fb_slave_clear hold_shift fb_slave_tail vss npn13G2 Nx=1
xm_fb_slave fb_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* mask flip-flop on the falling reference edge
* It sets on the first falling edge after pd_en, so the rising edge before it is swallowed and both flip-flops
* are released together, half a period ahead of the next reference edge.
xr_mask_master_p vcml mask_master_p vss rppd w=1u l=5.4u
xr_mask_master_n vcml mask_master_n vss rppd w=1u l=5.4u
xq_mask_master_track mask_master_n vcml mask_master_track vss npn13G2 Nx=1
xq_mask_master_hold_p mask_master_n mask_master_p mask_master_hold vss npn13G2 Nx=1
xq_mask_master_hold_n mask_master_p mask_master_n mask_master_hold vss npn13G2 Nx=1
xq_mask_master_clock_track mask_master_track ref_shift_p mask_master_tail vss npn13G2 Nx=1
xq_mask_master_clock_hold mask_master_hold ref_shift_n mask_master_tail vss npn13G2 Nx=1
xq_mask_master_clear_cascode mask_master_p vcml mask_master_clear vss npn13G2 Nx=1
xq_mask_master_clear_disable mask_master_clear disable_shift mask_master_tail vss npn13G2 Nx=1
xm_mask_master mask_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_mask_slave_p vcml mask_slave_p vss rppd w=1u l=5.4u
xr_mask_slave_n vcml mask_slave_n vss rppd w=1u l=5.4u
xq_mask_slave_track_p mask_slave_n mask_master_p mask_slave_track vss npn13G2 Nx=1
xq_mask_slave_track_n mask_slave_p mask_master_n mask_slave_track vss npn13G2 Nx=1
xq_mask_slave_hold_p mask_slave_n mask_slave_p mask_slave_hold vss npn13G2 Nx=1
xq_mask_slave_hold_n mask_slave_p mask_slave_n mask_slave_hold vss npn13G2 Nx=1
xq_mask_slave_clock_track mask_slave_track ref_shift_n mask_slave_tail vss npn13G2 Nx=1
xq_mask_slave_clock_hold mask_slave_hold ref_shift_p mask_slave_tail vss npn13G2 Nx=1
xq_mask_slave_clear_cascode mask_slave_p vcml mask_slave_clear vss npn13G2 Nx=1
xq_mask_slave_clear_disable mask_slave_clear disable_shift mask_slave_tail vss npn13G2 Nx=1
xm_mask_slave mask_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* feedback clock load
* Copies of the order sampler and the mask hang on the feedback clock, so the feedback follower carries the
* same latches as the reference follower and the two edges keep their timing. Their outputs are unused.
xr_fb_sample_master_p vcml fb_sample_master_p vss rppd w=1u l=5.4u
xr_fb_sample_master_n vcml fb_sample_master_n vss rppd w=1u l=5.4u
xq_fb_sample_master_track fb_sample_master_n vcml fb_sample_master_track vss npn13G2 Nx=1 ; held at one, so smp sees no extra load
xq_fb_sample_master_hold_p fb_sample_master_n fb_sample_master_p fb_sample_master_hold vss npn13G2 Nx=1
xq_fb_sample_master_hold_n fb_sample_master_p fb_sample_master_n fb_sample_master_hold vss npn13G2 Nx=1
xq_fb_sample_master_clock_track fb_sample_master_track fb_shift_p fb_sample_master_tail vss npn13G2 Nx=1
xq_fb_sample_master_clock_hold fb_sample_master_hold fb_shift_n fb_sample_master_tail vss npn13G2 Nx=1
xm_fb_sample_master fb_sample_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_fb_sample_slave_p vcml fb_sample_slave_p vss rppd w=1u l=5.4u
xr_fb_sample_slave_n vcml fb_sample_slave_n vss rppd w=1u l=5.4u
xq_fb_sample_slave_track_p fb_sample_slave_n fb_sample_master_p fb_sample_slave_track vss npn13G2 Nx=1
xq_fb_sample_slave_track_n fb_sample_slave_p fb_sample_master_n fb_sample_slave_track vss npn13G2 Nx=1
xq_fb_sample_slave_hold_p fb_sample_slave_n fb_sample_slave_p fb_sample_slave_hold vss npn13G2 Nx=1
xq_fb_sample_slave_hold_n fb_sample_slave_p fb_sample_slave_n fb_sample_slave_hold vss npn13G2 Nx=1
xq_fb_sample_slave_clock_track fb_sample_slave_track fb_shift_n fb_sample_slave_tail vss npn13G2 Nx=1
xq_fb_sample_slave_clock_hold fb_sample_slave_hold fb_shift_p fb_sample_slave_tail vss npn13G2 Nx=1
xm_fb_sample_slave fb_sample_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_fb_mask_master_p vcml fb_mask_master_p vss rppd w=1u l=5.4u
xr_fb_mask_master_n vcml fb_mask_master_n vss rppd w=1u l=5.4u
xq_fb_mask_master_track fb_mask_master_n vcml fb_mask_master_track vss npn13G2 Nx=1
xq_fb_mask_master_hold_p fb_mask_master_n fb_mask_master_p fb_mask_master_hold vss npn13G2 Nx=1
xq_fb_mask_master_hold_n fb_mask_master_p fb_mask_master_n fb_mask_master_hold vss npn13G2 Nx=1
xq_fb_mask_master_clock_track fb_mask_master_track fb_shift_p fb_mask_master_tail vss npn13G2 Nx=1
xq_fb_mask_master_clock_hold fb_mask_master_hold fb_shift_n fb_mask_master_tail vss npn13G2 Nx=1
xq_fb_mask_master_clear_cascode fb_mask_master_p vcml fb_mask_master_clear vss npn13G2 Nx=1
xq_fb_mask_master_clear_disable fb_mask_master_clear disable_shift fb_mask_master_tail vss npn13G2 Nx=1
xm_fb_mask_master fb_mask_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_fb_mask_slave_p vcml fb_mask_slave_p vss rppd w=1u l=5.4u
xr_fb_mask_slave_n vcml fb_mask_slave_n vss rppd w=1u l=5.4u
xq_fb_mask_slave_track_p fb_mask_slave_n fb_mask_master_p fb_mask_slave_track vss npn13G2 Nx=1
xq_fb_mask_slave_track_n fb_mask_slave_p fb_mask_master_n fb_mask_slave_track vss npn13G2 Nx=1
xq_fb_mask_slave_hold_p fb_mask_slave_n fb_mask_slave_p fb_mask_slave_hold vss npn13G2 Nx=1
xq_fb_mask_slave_hold_n fb_mask_slave_p fb_mask_slave_n fb_mask_slave_hold vss npn13G2 Nx=1
xq_fb_mask_slave_clock_track fb_mask_slave_track fb_shift_n fb_mask_slave_tail vss npn13G2 Nx=1
xq_fb_mask_slave_clock_hold fb_mask_slave_hold fb_shift_p fb_mask_slave_tail vss npn13G2 Nx=1
xq_fb_mask_slave_clear_cascode fb_mask_slave_p vcml fb_mask_slave_clear vss npn13G2 Nx=1
xq_fb_mask_slave_clear_disable fb_mask_slave_clear disable_shift fb_mask_slave_tail vss npn13G2 Nx=1
xm_fb_mask_slave fb_mask_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* reset gate
* The node rises only when both slaves are set, so its slow rise through the load resistor sets the reset delay.
xr_reset vcml reset vss rppd w=1u l=7u ; 0.6 V at 300 uA
xq_reset_ref reset ref_slave_n reset_gate vss npn13G2 Nx=1
xq_reset_fb reset fb_slave_n reset_gate vss npn13G2 Nx=1
xq_reset_threshold vcml reset_threshold reset_gate vss npn13G2 Nx=1
xq_reset_cascode reset_gate vdd reset_gate_tail vss npn13G2 Nx=1
xm_reset reset_gate_tail nbias vss vss sg13_lv_nmos w=30u l=1u ng=6
xr_reset_threshold vcml reset_threshold vss rppd w=1u l=27u ; half the latch swing at 20 uA
* Stack two cascodes under the threshold load because one would see 1.9 V across it.
xq_reset_threshold_upper reset_threshold vcml reset_threshold_middle vss npn13G2 Nx=1
xq_reset_threshold_cascode reset_threshold_middle vdd reset_threshold_tail vss npn13G2 Nx=1
xm_reset_threshold reset_threshold_tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1

* reset and hold followers
xq_reset_follower vcml reset reset_shift vss npn13G2 Nx=4 ; Nx=4 at 100 uA for a low Vbe
xq_reset_follower_cascode reset_shift vdd reset_follower_tail vss npn13G2 Nx=1
xm_reset_follower reset_follower_tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
xq_hold_follower vcml hold hold_shift vss npn13G2 Nx=4
xq_hold_follower_cascode hold_shift vdd hold_follower_tail vss npn13G2 Nx=1
xm_hold_follower hold_follower_tail nbias vss vss sg13_lv_nmos w=30u l=1u ng=6 ; 300 uA pulls the four clear bases down fast enough to release ahead of a feedback edge 150 ps after the falling reference edge
xq_disable_follower vcml disable disable_shift vss npn13G2 Nx=4
xq_disable_follower_cascode disable_shift vdd disable_follower_tail vss npn13G2 Nx=1
xm_disable_follower disable_follower_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 200 uA, so the four clear bases fall within 50 ps of pd_en rising at slow

* clear the mask while pd_en is low
* The stack runs at 200 uA behind 3 kohm so that the mask clears within about 150 ps of pd_en falling at slow.
* Until it clears, the flip-flops run free on the mask of the last enable.
xr_disable vcml disable vss rppd w=1u l=10.5u ; 0.6 V at 200 uA
xq_disable_upper disable vcml disable_middle vss npn13G2 Nx=1
xq_disable_cascode disable_middle vdd disable_switch vss npn13G2 Nx=1
xm_disable_switch disable_switch pd_en disable_source vss sg13_lv_nmos w=8u l=0.13u
xm_disable disable_source nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_disable_keep disable_switch vss vss rhigh w=0.5u l=40u ; keeps the stack biased while pd_en is low, so no node floats up to the npn rating

* hold both flip-flops cleared until the mask sets
xr_hold vcml hold vss rppd w=1u l=7u ; 0.6 V at 300 uA, as fast as the reset node
xq_hold_p hold mask_slave_p hold_pair vss npn13G2 Nx=1
xq_hold_n vcml mask_slave_n hold_pair vss npn13G2 Nx=1
xq_hold_cascode hold_pair vdd hold_tail vss npn13G2 Nx=1
xm_hold hold_tail nbias vss vss sg13_lv_nmos w=30u l=1u ng=6

* order sampler on the falling reference edge
xr_order_master_p vcml order_master_p vss rppd w=1u l=5.4u
xr_order_master_n vcml order_master_n vss rppd w=1u l=5.4u
xq_order_master_track_p order_master_n smp_p order_master_track vss npn13G2 Nx=1
xq_order_master_track_n order_master_p smp_n order_master_track vss npn13G2 Nx=1
xq_order_master_hold_p order_master_n order_master_p order_master_hold vss npn13G2 Nx=1
xq_order_master_hold_n order_master_p order_master_n order_master_hold vss npn13G2 Nx=1
xq_order_master_clock_track order_master_track ref_shift_p order_master_tail vss npn13G2 Nx=1
xq_order_master_clock_hold order_master_hold ref_shift_n order_master_tail vss npn13G2 Nx=1
xm_order_master order_master_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_order_slave_p vcml order_slave_p vss rppd w=1u l=5.4u
xr_order_slave_n vcml order_slave_n vss rppd w=1u l=5.4u
xq_order_slave_track_p order_slave_n order_master_p order_slave_track vss npn13G2 Nx=1
xq_order_slave_track_n order_slave_p order_master_n order_slave_track vss npn13G2 Nx=1
xq_order_slave_hold_p order_slave_n order_slave_p order_slave_hold vss npn13G2 Nx=1
xq_order_slave_hold_n order_slave_p order_slave_n order_slave_hold vss npn13G2 Nx=1
xq_order_slave_clock_track order_slave_track ref_shift_n order_slave_tail vss npn13G2 Nx=1
xq_order_slave_clock_hold order_slave_hold ref_shift_p order_slave_tail vss npn13G2 Nx=1
xm_order_slave order_slave_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* output buffers
xr_late_p vcml late_p vss rppd w=1u l=5.4u
xr_late_n vcml late_n vss rppd w=1u l=5.4u
xq_late_p late_n ref_slave_p late_pair vss npn13G2 Nx=1
xq_late_n late_p ref_slave_n late_pair vss npn13G2 Nx=1
xq_late_cascode late_pair vdd late_tail vss npn13G2 Nx=1
xm_late late_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
xr_early_p vcml early_p vss rppd w=1u l=5.4u
xr_early_n vcml early_n vss rppd w=1u l=5.4u
xq_early_p early_n fb_slave_p early_pair vss npn13G2 Nx=1
xq_early_n early_p fb_slave_n early_pair vss npn13G2 Nx=1
xq_early_cascode early_pair vdd early_tail vss npn13G2 Nx=1
xm_early early_tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4

* order flag to 1.2 V
xq_order_follower_p vcml order_slave_p order_emitter_p vss npn13G2 Nx=1
xr_order_top_p order_emitter_p order_level_p vss rhigh w=0.5u l=6u
xr_order_bottom_p order_level_p vss vss rhigh w=0.5u l=5u
xq_order_follower_n vcml order_slave_n order_emitter_n vss npn13G2 Nx=1
xr_order_top_n order_emitter_n order_level_n vss rhigh w=0.5u l=6u
xr_order_bottom_n order_level_n vss vss rhigh w=0.5u l=5u
* Load each follower emitter with a small capacitor. A bare emitter rings near fT and stalls the time step.
xc_order_emitter_p order_emitter_p vss cap_cmim w=3.6u l=3.6u
xc_order_emitter_n order_emitter_n vss cap_cmim w=3.6u l=3.6u
xm_order_in_p order_mirror order_level_p order_common vss sg13_lv_nmos w=2u l=0.5u
xm_order_in_n order_compare order_level_n order_common vss sg13_lv_nmos w=2u l=0.5u
xm_order_tail order_common nbias vss vss sg13_lv_nmos w=2u l=1u
xm_order_mirror order_mirror order_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xm_order_load order_compare order_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xm_order_inv1_n order_bar order_compare vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_order_inv1_p order_bar order_compare vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_order_inv2_n order_ok order_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_order_inv2_p order_ok order_bar vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire
c_wire_late_p late_p vss 10f
c_wire_late_n late_n vss 10f
c_wire_early_p early_p vss 10f
c_wire_early_n early_n vss 10f
c_wire_order_ok order_ok vss 5f
c_wire_reset reset_shift vss 10f
c_wire_hold hold_shift vss 10f
* Each latch's switched emitters meet only transistor terminals, as in div2_cml. With their junctions alone
* the first pulses after pd_en sent trap's Newton iterates past the supplies and an npn13G2's temperature to
* NaN, so each carries the 2 fF wire estimate of a local net.
c_wire_ref_master_track ref_master_track vss 2f
c_wire_ref_master_hold ref_master_hold vss 2f
c_wire_ref_master_clear ref_master_clear vss 2f
c_wire_ref_slave_track ref_slave_track vss 2f
c_wire_ref_slave_hold ref_slave_hold vss 2f
c_wire_ref_slave_clear ref_slave_clear vss 2f
c_wire_fb_master_track fb_master_track vss 2f
c_wire_fb_master_hold fb_master_hold vss 2f
c_wire_fb_master_clear fb_master_clear vss 2f
c_wire_fb_slave_track fb_slave_track vss 2f
c_wire_fb_slave_hold fb_slave_hold vss 2f
c_wire_fb_slave_clear fb_slave_clear vss 2f
c_wire_mask_master_track mask_master_track vss 2f
c_wire_mask_master_hold mask_master_hold vss 2f
c_wire_mask_master_clear mask_master_clear vss 2f
c_wire_mask_slave_track mask_slave_track vss 2f
c_wire_mask_slave_hold mask_slave_hold vss 2f
c_wire_mask_slave_clear mask_slave_clear vss 2f
c_wire_fb_sample_master_track fb_sample_master_track vss 2f
c_wire_fb_sample_master_hold fb_sample_master_hold vss 2f
c_wire_fb_sample_slave_track fb_sample_slave_track vss 2f
c_wire_fb_sample_slave_hold fb_sample_slave_hold vss 2f
c_wire_fb_mask_master_track fb_mask_master_track vss 2f
c_wire_fb_mask_master_hold fb_mask_master_hold vss 2f
c_wire_fb_mask_master_clear fb_mask_master_clear vss 2f
c_wire_fb_mask_slave_track fb_mask_slave_track vss 2f
c_wire_fb_mask_slave_hold fb_mask_slave_hold vss 2f
c_wire_fb_mask_slave_clear fb_mask_slave_clear vss 2f
c_wire_order_master_track order_master_track vss 2f
c_wire_order_master_hold order_master_hold vss 2f
c_wire_order_slave_track order_slave_track vss 2f
c_wire_order_slave_hold order_slave_hold vss 2f
.ends pd
