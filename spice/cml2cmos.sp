* CML to CMOS converter
.subckt cml2cmos in_p in_n out nbias vcml vdd vss

* emitter followers
xq_follow_p vcml in_p follow_p vss npn13G2 Nx=1 ; 50 uA is plenty at 250 MHz, tables/npn13g2.csv
xq_follow_n vcml in_n follow_n vss npn13G2 Nx=1 ; 50 uA is plenty at 250 MHz, tables/npn13g2.csv

* Load each follower emitter with a small capacitor. A bare emitter rings near fT and stalls the simulator time step.
xc_follow_p follow_p vss cap_cmim w=3.6u l=3.6u
xc_follow_n follow_n vss cap_cmim w=3.6u l=3.6u

* ladder into the core domain
xr_upper_p follow_p gate_p vss rhigh w=0.5u l=5.3u ; halves the follower level to about 0.75 V
xr_lower_p gate_p vss vss rhigh w=0.5u l=5.3u
xr_upper_n follow_n gate_n vss rhigh w=0.5u l=5.3u ; halves the follower level to about 0.75 V
xr_lower_n gate_n vss vss rhigh w=0.5u l=5.3u

* differential amplifier
xm_in_p mirror gate_p common vss sg13_lv_nmos w=4u l=0.5u ; 50 uA each, short L for speed
xm_in_n amp gate_n common vss sg13_lv_nmos w=4u l=0.5u ; 50 uA each, short L for speed
xm_tail common nbias vss vss sg13_lv_nmos w=10u l=1u ; 100 uA from nbias, tables/mos_lv_nmos.csv
xm_mirror_diode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
xm_mirror_out amp mirror vdd vdd sg13_lv_pmos w=4u l=0.5u

* output inverters
xm_first_n sharp amp vss vss sg13_lv_nmos w=1u l=0.13u
xm_first_p sharp amp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_second_n out sharp vss vss sg13_lv_nmos w=2u l=0.13u
xm_second_p out sharp vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire
cwire out vss 5f
.ends cml2cmos
