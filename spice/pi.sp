* Lane phase interpolator

.subckt pi ev0_p ev0_n ev1_p ev1_n od0_p od0_n od1_p od1_n code0 code1 code2 code3 code4 code5 code6 lane_p lane_n nbias vcml vdd vss

* Octant literals
xi_k0b octant0_b code4 vdd vss sg13g2_inv_2 ; drives four select lines of 20 kohm
xi_k1b octant1_b code5 vdd vss sg13g2_inv_2
xi_k2b octant2_b code6 vdd vss sg13g2_inv_2
xi_k0 octant0 octant0_b vdd vss sg13g2_inv_2
xi_k1 octant1 octant1_b vdd vss sg13g2_inv_2
xi_k2 octant2 octant2_b vdd vss sg13g2_inv_2

* Octant select lines
* Each line averages the three literals that match its octant, so the selected
* line sits at vdd and every other line at 0.8 V or below. The switch with the
* highest base takes the whole bus current, which makes a one-hot decoder
* unnecessary.
xr_select0_0 octant0_b select0 vss rhigh w=0.5u l=6.67u ; 20 kohm, 0.25 mW for all lines, selected line near vdd
xr_select0_1 octant1_b select0 vss rhigh w=0.5u l=6.67u
xr_select0_2 octant2_b select0 vss rhigh w=0.5u l=6.67u
xr_select1_0 octant0 select1 vss rhigh w=0.5u l=6.67u
xr_select1_1 octant1_b select1 vss rhigh w=0.5u l=6.67u
xr_select1_2 octant2_b select1 vss rhigh w=0.5u l=6.67u
xr_select2_0 octant0_b select2 vss rhigh w=0.5u l=6.67u
xr_select2_1 octant1 select2 vss rhigh w=0.5u l=6.67u
xr_select2_2 octant2_b select2 vss rhigh w=0.5u l=6.67u
xr_select3_0 octant0 select3 vss rhigh w=0.5u l=6.67u
xr_select3_1 octant1 select3 vss rhigh w=0.5u l=6.67u
xr_select3_2 octant2_b select3 vss rhigh w=0.5u l=6.67u
xr_select4_0 octant0_b select4 vss rhigh w=0.5u l=6.67u
xr_select4_1 octant1_b select4 vss rhigh w=0.5u l=6.67u
xr_select4_2 octant2 select4 vss rhigh w=0.5u l=6.67u
xr_select5_0 octant0 select5 vss rhigh w=0.5u l=6.67u
xr_select5_1 octant1_b select5 vss rhigh w=0.5u l=6.67u
xr_select5_2 octant2 select5 vss rhigh w=0.5u l=6.67u
xr_select6_0 octant0_b select6 vss rhigh w=0.5u l=6.67u
xr_select6_1 octant1 select6 vss rhigh w=0.5u l=6.67u
xr_select6_2 octant2 select6 vss rhigh w=0.5u l=6.67u
xr_select7_0 octant0 select7 vss rhigh w=0.5u l=6.67u
xr_select7_1 octant1 select7 vss rhigh w=0.5u l=6.67u
xr_select7_2 octant2 select7 vss rhigh w=0.5u l=6.67u

* Select line bypass
* A switch carrying a single unit has a low fT, and a resistive base then lets
* the tail swing of its pair reach the bus through the switch. Without the
* bypass the lone unit at each octant end counted about 1.4 units and every
* octant boundary step was 1.2 to 1.5 LSB. The line settles in about 10 ns
* after a code change.
xc_select0 select0 vss cap_cmim w=14.1u l=14.1u ; 0.3 pF, about 200 ohm at 2.5 GHz
xc_select1 select1 vss cap_cmim w=14.1u l=14.1u
xc_select2 select2 vss cap_cmim w=14.1u l=14.1u
xc_select3 select3 vss cap_cmim w=14.1u l=14.1u
xc_select4 select4 vss cap_cmim w=14.1u l=14.1u
xc_select5 select5 vss cap_cmim w=14.1u l=14.1u
xc_select6 select6 vss cap_cmim w=14.1u l=14.1u
xc_select7 select7 vss cap_cmim w=14.1u l=14.1u

* Weight bit complements
xi_w0 code0_b code0 vdd vss sg13g2_inv_1
xi_w1 code1_b code1 vdd vss sg13g2_inv_1
xi_w2 code2_b code2 vdd vss sg13g2_inv_1
xi_w3 code3_b code3 vdd vss sg13g2_inv_1

* Phase pairs, 0 to 315 degrees
* A pair carries anything from one unit to the whole bus. Nx=2 halves the
* emitter resistance and current density of the heavy pair, whose softer
* transfer lets the lone unit at each octant end count for a little more
* than its share (0.07 LSB at 2.0 GHz).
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
* Each pair carries about 23 uA at all times. An idle pair would otherwise let
* its emitter float towards vcml, and its off switch could then exceed the
* 1.6 V Vce rating at the fast corner. The eight bleed currents cancel at the
* summing node, because every phase meets its complement with equal weight.
xr_bleed0 tail0 vss vss rhigh w=0.5u l=22u ; 72 kohm, 23 uA at 1.65 V
xr_bleed1 tail1 vss vss rhigh w=0.5u l=22u
xr_bleed2 tail2 vss vss rhigh w=0.5u l=22u
xr_bleed3 tail3 vss vss rhigh w=0.5u l=22u
xr_bleed4 tail4 vss vss rhigh w=0.5u l=22u
xr_bleed5 tail5 vss vss rhigh w=0.5u l=22u
xr_bleed6 tail6 vss vss rhigh w=0.5u l=22u
xr_bleed7 tail7 vss vss rhigh w=0.5u l=22u

* Octant switches, phase k on bus_base
xs_base0 tail0 select0 bus_base vss npn13G2 Nx=4 ; Nx=4 lowers Vbe by 36 mV for source headroom
xs_base1 tail1 select1 bus_base vss npn13G2 Nx=4
xs_base2 tail2 select2 bus_base vss npn13G2 Nx=4
xs_base3 tail3 select3 bus_base vss npn13G2 Nx=4
xs_base4 tail4 select4 bus_base vss npn13G2 Nx=4
xs_base5 tail5 select5 bus_base vss npn13G2 Nx=4
xs_base6 tail6 select6 bus_base vss npn13G2 Nx=4
xs_base7 tail7 select7 bus_base vss npn13G2 Nx=4

* Octant switches, phase k+1 on bus_next
xs_next0 tail0 select7 bus_next vss npn13G2 Nx=4
xs_next1 tail1 select0 bus_next vss npn13G2 Nx=4
xs_next2 tail2 select1 bus_next vss npn13G2 Nx=4
xs_next3 tail3 select2 bus_next vss npn13G2 Nx=4
xs_next4 tail4 select3 bus_next vss npn13G2 Nx=4
xs_next5 tail5 select4 bus_next vss npn13G2 Nx=4
xs_next6 tail6 select5 bus_next vss npn13G2 Nx=4
xs_next7 tail7 select6 bus_next vss npn13G2 Nx=4

* Weight steering, binary groups of 62.5 uA units
xm_next0 bus_next code0 unit0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 4 um per unit, drop near 20 mV
xm_base0 bus_base code0_b unit0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xm_next1 bus_next code1 unit1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_base1 bus_base code1_b unit1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_next2 bus_next code2 unit2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm_base2 bus_base code2_b unit2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm_next3 bus_next code3 unit3 vss sg13_lv_nmos w=32u l=0.13u ng=8
xm_base3 bus_base code3_b unit3 vss sg13_lv_nmos w=32u l=0.13u ng=8

* Sixteenth unit, always on bus_base
* Its switch is held on so that it sees the same drop as the steered units.
xm_base4 bus_base vdd unit4 vss sg13_lv_nmos w=4u l=0.13u ng=1

* Unit sources
xm_unit0 unit0 nbias vss vss sg13_lv_nmos w=6.6u l=1u ng=1 ; 62.5 uA at 10 uA/um, 6 % extra for Vds 0.3 V
xm_unit1 unit1 nbias vss vss sg13_lv_nmos w=13.2u l=1u ng=2
xm_unit2 unit2 nbias vss vss sg13_lv_nmos w=26.4u l=1u ng=4
xm_unit3 unit3 nbias vss vss sg13_lv_nmos w=52.8u l=1u ng=8
xm_unit4 unit4 nbias vss vss sg13_lv_nmos w=6.6u l=1u ng=1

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
