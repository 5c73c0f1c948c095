* Two pairs, a cascode, a nested stage and a pair inside a kept block, for the thermal pairing
.subckt stage in_p in_n out_p out_n tail vss
xq_a out_n in_p tail vss npn13G2 Nx=1 ; pair
xq_b out_p in_n
+ tail vss npn13G2 Nx=1
.ends stage

.subckt top a_p a_n b_p b_n vdd vss
* receiver pair and its cascode
xq_p b_n a_p emitter vss npn13G2 Nx=1
xq_n b_p a_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1
xm_tail source vdd vss vss sg13_lv_nmos w=1u l=1u
* nested stage on its own tail
xs1 b_p b_n c_p c_n inner vss stage
* follower, alone on its emitter
xq_follower vdd c_p follow vss npn13G2 Nx=1
* detector pair, kept at its own temperatures
xpd c_p c_n d_p d_n inner2 vss stage
.ends top
