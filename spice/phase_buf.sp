* CML phase buffer
.subckt phase_buf in_p in_n out_p out_n nbias vcml vdd vss

* switching pair
xq_p out_n in_p tail vss npn13G2 Nx=1 ; 2 mA sits at the peak of fT, tables/npn13g2.csv
xq_n out_p in_n tail vss npn13G2 Nx=1 ; 2 mA sits at the peak of fT, tables/npn13g2.csv

* loads
xr_p vcml out_p vss rppd w=2u l=0.9u ; 150 ohm for 300 mV at 2 mA
xr_n vcml out_n vss rppd w=2u l=0.9u ; 150 ohm for 300 mV at 2 mA

* tail source
xq_cascode tail vdd foot vss npn13G2 Nx=1 ; holds the NMOS drain near 0.3 V
xm_tail foot nbias vss vss sg13_lv_nmos w=186u l=1u ng=20 ; 2 mA from nbias at Vds 0.3 V, tables/mos_lv_nmos.csv

* wire
cwire_p out_p vss 20f
cwire_n out_n vss 20f
.ends phase_buf
