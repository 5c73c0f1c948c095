* Lane phase interpolator

.subckt pi ev0_p ev0_n ev1_p ev1_n od0_p od0_n od1_p od1_n even0 even1 even2 even3 odd0 odd1 odd2 odd3 weight0
+ weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 weight9 weight10 weight11 weight12 weight13
+ weight14 weight15 lane_p lane_n nbias vcml vdd vss

* Phase pairs, 0 to 315 degrees
* Even pairs (0, 90, 180, 270 degrees) feed the even bus and odd pairs the odd bus.
xq_0p sum_n ev0_p tail0 vss npn13G2 Nx=2 ; half the current density of Nx=1 at 1 mA, tables/npn13g2.csv
xq_0n sum_p ev0_n tail0 vss npn13G2 Nx=2
xq_1p sum_n od0_p tail1 vss npn13G2 Nx=2
xq_1n sum_p od0_n tail1 vss npn13G2 Nx=2
xq_2p sum_n ev1_p tail2 vss npn13G2 Nx=2
xq_2n sum_p ev1_n tail2 vss npn13G2 Nx=2
xq_3p sum_n od1_p tail3 vss npn13G2 Nx=2
xq_3n sum_p od1_n tail3 vss npn13G2 Nx=2
xq_4p sum_p ev0_p tail4 vss npn13G2 Nx=2
xq_4n sum_n ev0_n tail4 vss npn13G2 Nx=2
xq_5p sum_p od0_p tail5 vss npn13G2 Nx=2
xq_5n sum_n od0_n tail5 vss npn13G2 Nx=2
xq_6p sum_p ev1_p tail6 vss npn13G2 Nx=2
xq_6n sum_n ev1_n tail6 vss npn13G2 Nx=2
xq_7p sum_p od1_p tail7 vss npn13G2 Nx=2
xq_7n sum_n od1_n tail7 vss npn13G2 Nx=2

* Keep-alive bleed on every pair
* Each pair carries about 23 uA at all times, so that an idle pair's emitter
* never floats towards vcml past the switch rating. The bleeds cancel at the
* summing node, because every phase meets its complement with equal weight.
xr_bleed0 tail0 vss vss rhigh w=0.5u l=22u ; 72 kohm, 23 uA at 1.65 V
xr_bleed1 tail1 vss vss rhigh w=0.5u l=22u
xr_bleed2 tail2 vss vss rhigh w=0.5u l=22u
xr_bleed3 tail3 vss vss rhigh w=0.5u l=22u
xr_bleed4 tail4 vss vss rhigh w=0.5u l=22u
xr_bleed5 tail5 vss vss rhigh w=0.5u l=22u
xr_bleed6 tail6 vss vss rhigh w=0.5u l=22u
xr_bleed7 tail7 vss vss rhigh w=0.5u l=22u

* Select bypass
* A switch carrying a lone unit has a low fT, and its base must be held firm or
* the pair's tail swing reaches the bus through it. A select moves only while
* its bus carries no weight, so its edge may take a few nanoseconds.
xc_even0 even0 vss cap_cmim w=6.5u l=6.5u ; 50 fF, 60 ohm at 50 GHz
xc_even1 even1 vss cap_cmim w=6.5u l=6.5u
xc_even2 even2 vss cap_cmim w=6.5u l=6.5u
xc_even3 even3 vss cap_cmim w=6.5u l=6.5u
xc_odd0 odd0 vss cap_cmim w=6.5u l=6.5u
xc_odd1 odd1 vss cap_cmim w=6.5u l=6.5u
xc_odd2 odd2 vss cap_cmim w=6.5u l=6.5u
xc_odd3 odd3 vss cap_cmim w=6.5u l=6.5u

* Bus selectors
xs_even0 tail0 even0 bus_even vss npn13G2 Nx=4 ; Nx=4 lowers Vbe by 36 mV for source headroom
xs_even1 tail2 even1 bus_even vss npn13G2 Nx=4
xs_even2 tail4 even2 bus_even vss npn13G2 Nx=4
xs_even3 tail6 even3 bus_even vss npn13G2 Nx=4
xs_odd0 tail1 odd0 bus_odd vss npn13G2 Nx=4
xs_odd1 tail3 odd1 bus_odd vss npn13G2 Nx=4
xs_odd2 tail5 odd2 bus_odd vss npn13G2 Nx=4
xs_odd3 tail7 odd3 bus_odd vss npn13G2 Nx=4

* Bus keep-alive
* A bus left without weight floats up by some 0.35 V, and the first unit that
* comes back must pull it down before it reaches the lane, which read 0.4 LSB
* short on its own step and 0.7 LSB long on the next.
xm_even_keep bus_even nbias vss vss sg13_lv_nmos w=0.3u l=10u ; 0.4 uA, 1.8 uA moved a boundary code by 0.2 LSB
xm_odd_keep bus_odd nbias vss vss sg13_lv_nmos w=0.3u l=10u

* Weight complements
xi_w0 weight0_b weight0 vdd vss sg13g2_inv_1
xi_w1 weight1_b weight1 vdd vss sg13g2_inv_1
xi_w2 weight2_b weight2 vdd vss sg13g2_inv_1
xi_w3 weight3_b weight3 vdd vss sg13g2_inv_1
xi_w4 weight4_b weight4 vdd vss sg13g2_inv_1
xi_w5 weight5_b weight5 vdd vss sg13g2_inv_1
xi_w6 weight6_b weight6 vdd vss sg13g2_inv_1
xi_w7 weight7_b weight7 vdd vss sg13g2_inv_1
xi_w8 weight8_b weight8 vdd vss sg13g2_inv_1
xi_w9 weight9_b weight9 vdd vss sg13g2_inv_1
xi_w10 weight10_b weight10 vdd vss sg13g2_inv_1
xi_w11 weight11_b weight11 vdd vss sg13g2_inv_1
xi_w12 weight12_b weight12 vdd vss sg13g2_inv_1
xi_w13 weight13_b weight13 vdd vss sg13g2_inv_1
xi_w14 weight14_b weight14 vdd vss sg13g2_inv_1
xi_w15 weight15_b weight15 vdd vss sg13g2_inv_1

* Weight steering, one 62.5 uA unit a line
xm_odd0 bus_odd weight0 unit0 vss sg13_lv_nmos w=4u l=0.13u ; 4 um per unit, drop near 20 mV
xm_even0 bus_even weight0_b unit0 vss sg13_lv_nmos w=4u l=0.13u
xm_odd1 bus_odd weight1 unit1 vss sg13_lv_nmos w=4u l=0.13u
xm_even1 bus_even weight1_b unit1 vss sg13_lv_nmos w=4u l=0.13u
xm_odd2 bus_odd weight2 unit2 vss sg13_lv_nmos w=4u l=0.13u
xm_even2 bus_even weight2_b unit2 vss sg13_lv_nmos w=4u l=0.13u
xm_odd3 bus_odd weight3 unit3 vss sg13_lv_nmos w=4u l=0.13u
xm_even3 bus_even weight3_b unit3 vss sg13_lv_nmos w=4u l=0.13u
xm_odd4 bus_odd weight4 unit4 vss sg13_lv_nmos w=4u l=0.13u
xm_even4 bus_even weight4_b unit4 vss sg13_lv_nmos w=4u l=0.13u
xm_odd5 bus_odd weight5 unit5 vss sg13_lv_nmos w=4u l=0.13u
xm_even5 bus_even weight5_b unit5 vss sg13_lv_nmos w=4u l=0.13u
xm_odd6 bus_odd weight6 unit6 vss sg13_lv_nmos w=4u l=0.13u
xm_even6 bus_even weight6_b unit6 vss sg13_lv_nmos w=4u l=0.13u
xm_odd7 bus_odd weight7 unit7 vss sg13_lv_nmos w=4u l=0.13u
xm_even7 bus_even weight7_b unit7 vss sg13_lv_nmos w=4u l=0.13u
xm_odd8 bus_odd weight8 unit8 vss sg13_lv_nmos w=4u l=0.13u
xm_even8 bus_even weight8_b unit8 vss sg13_lv_nmos w=4u l=0.13u
xm_odd9 bus_odd weight9 unit9 vss sg13_lv_nmos w=4u l=0.13u
xm_even9 bus_even weight9_b unit9 vss sg13_lv_nmos w=4u l=0.13u
xm_odd10 bus_odd weight10 unit10 vss sg13_lv_nmos w=4u l=0.13u
xm_even10 bus_even weight10_b unit10 vss sg13_lv_nmos w=4u l=0.13u
xm_odd11 bus_odd weight11 unit11 vss sg13_lv_nmos w=4u l=0.13u
xm_even11 bus_even weight11_b unit11 vss sg13_lv_nmos w=4u l=0.13u
xm_odd12 bus_odd weight12 unit12 vss sg13_lv_nmos w=4u l=0.13u
xm_even12 bus_even weight12_b unit12 vss sg13_lv_nmos w=4u l=0.13u
xm_odd13 bus_odd weight13 unit13 vss sg13_lv_nmos w=4u l=0.13u
xm_even13 bus_even weight13_b unit13 vss sg13_lv_nmos w=4u l=0.13u
xm_odd14 bus_odd weight14 unit14 vss sg13_lv_nmos w=4u l=0.13u
xm_even14 bus_even weight14_b unit14 vss sg13_lv_nmos w=4u l=0.13u
xm_odd15 bus_odd weight15 unit15 vss sg13_lv_nmos w=4u l=0.13u
xm_even15 bus_even weight15_b unit15 vss sg13_lv_nmos w=4u l=0.13u

* Gate charge cancellation
* A falling weight line couples about 4 fC into its bus, which reaches the
* lane as a kick against the step. A half-size device on each bus, gated by
* the opposite line, returns the same charge.
xm_odd_dummy0 bus_odd weight0_b bus_odd vss sg13_lv_nmos w=2u l=0.13u ; half of 4 um, source and drain on the bus
xm_even_dummy0 bus_even weight0 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy1 bus_odd weight1_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy1 bus_even weight1 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy2 bus_odd weight2_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy2 bus_even weight2 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy3 bus_odd weight3_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy3 bus_even weight3 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy4 bus_odd weight4_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy4 bus_even weight4 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy5 bus_odd weight5_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy5 bus_even weight5 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy6 bus_odd weight6_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy6 bus_even weight6 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy7 bus_odd weight7_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy7 bus_even weight7 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy8 bus_odd weight8_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy8 bus_even weight8 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy9 bus_odd weight9_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy9 bus_even weight9 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy10 bus_odd weight10_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy10 bus_even weight10 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy11 bus_odd weight11_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy11 bus_even weight11 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy12 bus_odd weight12_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy12 bus_even weight12 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy13 bus_odd weight13_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy13 bus_even weight13 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy14 bus_odd weight14_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy14 bus_even weight14 bus_even vss sg13_lv_nmos w=2u l=0.13u
xm_odd_dummy15 bus_odd weight15_b bus_odd vss sg13_lv_nmos w=2u l=0.13u
xm_even_dummy15 bus_even weight15 bus_even vss sg13_lv_nmos w=2u l=0.13u

* Unit sources
xm_unit0 unit0 nbias vss vss sg13_lv_nmos w=6.6u l=1u ; 62.5 uA at 10 uA/um, 6 % extra for Vds 0.3 V
xm_unit1 unit1 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit2 unit2 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit3 unit3 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit4 unit4 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit5 unit5 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit6 unit6 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit7 unit7 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit8 unit8 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit9 unit9 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit10 unit10 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit11 unit11 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit12 unit12 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit13 unit13 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit14 unit14 nbias vss vss sg13_lv_nmos w=6.6u l=1u
xm_unit15 unit15 nbias vss vss sg13_lv_nmos w=6.6u l=1u

* Summing loads, 300 ohm
xr_sum_p vcml sum_p vss rppd w=1u l=0.9u ; 300 ohm
xr_sum_n vcml sum_n vss rppd w=1u l=0.9u ; 300 ohm

* Summing filter, about 80 ps
xc_sum sum_p sum_n cap_cmim w=9.4u l=9.4u ; 134 fF across 2 x 300 ohm

* Output buffer
xq_out_p lane_n sum_p out_emitter vss npn13G2 Nx=1 ; near peak fT at 1.3 mA, tables/npn13g2.csv
xq_out_n lane_p sum_n out_emitter vss npn13G2 Nx=1
xq_out_cascode out_emitter vdd out_source vss npn13G2 Nx=2 ; Nx=2 for 1.2 mA
xm_out_tail out_source nbias vss vss sg13_lv_nmos w=128u l=1u ng=16 ; 1.2 mA at 10 uA/um, 6 % extra for Vds 0.3 V
xr_out_p vcml lane_p vss rppd w=1u l=0.6u ; 225 ohm for 300 mV
xr_out_n vcml lane_n vss rppd w=1u l=0.6u ; 225 ohm for 300 mV

* Wire
c_wire_p lane_p vss 5f
c_wire_n lane_n vss 5f

.ends pi
