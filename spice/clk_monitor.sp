* Clock loss monitor
.subckt clk_monitor ck rx_p rx_n clock_lost nbias vcml vdd vss

* clock complement
xm_ck_n ck_bar ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_ck_p ck_bar ck vdd vdd sg13_lv_pmos w=1u l=0.13u

* timer for a clock stuck high
xm_reset_high timer_high ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; recharges the timer while ck is low
xm_sink_high timer_high nbias vss vss sg13_lv_nmos w=0.5u l=4u ; about 1 uA from nbias, tables/mos_lv_nmos.csv
xc_high timer_high vss cap_cmim w=8.3u l=8.3u ; about 100 fF for a 50 ns trip

* timer for a clock stuck low
xm_reset_low timer_low ck_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; recharges the timer while ck is high
xm_sink_low timer_low nbias vss vss sg13_lv_nmos w=0.5u l=4u ; about 1 uA from nbias, tables/mos_lv_nmos.csv
xc_low timer_low vss cap_cmim w=8.3u l=8.3u ; about 100 fF for a 50 ns trip

* amplitude peak of rx
xq_peak_p vcml rx_p peak vss npn13G2 Nx=1 ; 20 uA keeps the rx load small
xq_peak_n vcml rx_n peak vss npn13G2 Nx=1
xr_peak_upper peak peak_low vss rhigh w=0.5u l=16.5u
xr_peak_lower peak_low vss vss rhigh w=0.5u l=10.5u ; ratio sets the squelch threshold
xc_peak peak_low vss cap_cmim w=18u l=18u ; about 10 ns with the ladder

* Load each follower emitter with a small capacitor. A bare emitter rings near fT and stalls the simulator time step.
xc_peak_emitter peak vss cap_cmim w=3.6u l=3.6u

* reference for a full-swing high level
xq_reference vcml vcml reference vss npn13G2 Nx=1 ; matches the peak follower drop
xc_reference_emitter reference vss cap_cmim w=5u l=5u ; a bare emitter stalls the time step
xr_reference_upper reference reference_low vss rhigh w=0.5u l=16.5u
xr_reference_lower reference_low vss vss rhigh w=0.5u l=9.7u ; ratio sets the squelch threshold
xc_reference reference_low vss cap_cmim w=18u l=18u

* squelch comparator
xm_cmp_peak cmp_mirror peak_low cmp_common vss sg13_lv_nmos w=4u l=1u ; low Vgs keeps the pair saturated
xm_cmp_reference sq_ok reference_low cmp_common vss sg13_lv_nmos w=4u l=1u
xm_cmp_tail cmp_common nbias vss vss sg13_lv_nmos w=1u l=1u ; 10 uA from nbias, tables/mos_lv_nmos.csv
xm_cmp_diode cmp_mirror cmp_mirror vdd vdd sg13_lv_pmos w=4u l=1u
xm_cmp_out sq_ok cmp_mirror vdd vdd sg13_lv_pmos w=4u l=1u

* square up the squelch decision
xm_sq_lost_n sq_lost sq_ok vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_sq_lost_p sq_lost sq_ok vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_sq_good_n sq_good sq_lost vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_sq_good_p sq_good sq_lost vdd vdd sg13_lv_pmos w=1u l=0.13u

* combine the three checks
xm_nand_n1 lost timer_high nand_a vss sg13_lv_nmos w=1u l=0.13u
xm_nand_n2 nand_a timer_low nand_b vss sg13_lv_nmos w=1u l=0.13u
xm_nand_n3 nand_b sq_good vss vss sg13_lv_nmos w=1u l=0.13u
xm_nand_p1 lost timer_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_nand_p2 lost timer_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_nand_p3 lost sq_good vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffer
xm_buffer_n lost_bar lost vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_buffer_p lost_bar lost vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_out_n clock_lost lost_bar vss vss sg13_lv_nmos w=1u l=0.13u
xm_out_p clock_lost lost_bar vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire
* Give ck_bar its wire load. With its devices alone (under 1 fF) the trapezoidal
* rule overshoots it by 0.35 V on 13 ps steps, and the rating check reads that.
cwire_ck_bar ck_bar vss 2f ; local net to the low timer's reset gate
cwire clock_lost vss 5f
.ends clk_monitor
