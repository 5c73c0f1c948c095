* Forwarded clock receiver
.subckt clk_rx ck_p ck_n out_p out_n nbias vcml vdd vss

* input termination
xr_term_p ck_p vcml vss rppd w=5u l=0.7u ; 50 ohm to the centre tap
xr_term_n ck_n vcml vss rppd w=5u l=0.7u ; 50 ohm to the centre tap

* amplifier pair
xq_p out_n ck_p tail vss npn13G2 Nx=1 ; 1.8 mA near the peak of fT, tables/npn13g2.csv
xq_n out_p ck_n tail vss npn13G2 Nx=1 ; 1.8 mA near the peak of fT, tables/npn13g2.csv

* loads
xr_p vcml out_p vss rppd w=2u l=1.03u ; 167 ohm for 300 mV at 1.8 mA
xr_n vcml out_n vss rppd w=2u l=1.03u ; 167 ohm for 300 mV at 1.8 mA

* tail source
xq_cascode tail vdd foot vss npn13G2 Nx=1 ; holds the NMOS drain near 0.3 V
xm_tail foot nbias vss vss sg13_lv_nmos w=168u l=1u ng=16 ; 1.8 mA from nbias at Vds 0.3 V, tables/mos_lv_nmos.csv

* wire
cwire_in_p ck_p vss 20f
cwire_in_n ck_n vss 20f
cwire_p out_p vss 10f
cwire_n out_n vss 10f
.ends clk_rx
