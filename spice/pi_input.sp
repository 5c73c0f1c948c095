* Interpolator input stage

.subckt pi_input in_p in_n out_p out_n nbias vcml vdd vss

* Input pair
xq_p out_n in_p emitter vss npn13G2 Nx=1 ; fT about 290 GHz at 0.45 mA, tables/npn13g2.csv
xq_n out_p in_n emitter vss npn13G2 Nx=1 ; fT about 290 GHz at 0.45 mA, tables/npn13g2.csv

* Tail source and cascode
xq_cascode emitter vdd source vss npn13G2 Nx=1 ; base on vdd holds the source below 0.5 V
xm_tail source nbias vss vss sg13_lv_nmos w=32u l=1u ng=4 ; 300 uA at 10 uA/um, 6 % extra for Vds 0.3 V

* Loads for a 120 mV swing
* The swing is deliberately well below the 300 mV CML level. A small swing keeps
* the interpolator pairs close to their linear range, which flattens the DNL.
xr_p vcml out_p vss rppd w=1u l=1.28u ; 400 ohm
xr_n vcml out_n vss rppd w=1u l=1.28u ; 400 ohm

* Slew shaping
xc_shape out_p out_n cap_cmim w=8.5u l=8.5u ; 110 fF across 2 x 400 ohm, tau about 90 ps

* Wire
c_wire_p out_p vss 5f
c_wire_n out_n vss 5f

.ends pi_input
