* Tail current bias

.subckt tail_bias iref band0 band1 vctrl v_lo v_ref itail_out iswing_out nbias vcml vdd vss

* bias diode, 10 uA/um at L=1u like every nbias unit
XMiref iref iref vss vss sg13_lv_nmos w=5u l=1u

* filter nbias before it leaves
XRnb iref nbias vss rppd w=2u l=30.68u
XCnb nbias vss cap_cmim w=30u l=30u

* cascode bias, PMOS side
XMvcp_sink vcasp nbias vss vss sg13_lv_nmos w=2u l=1u
XMvcp vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=0.3u
XCvcp vcasp vdd cap_cmim w=26u l=26u

* switch rail for the band cascodes, vcasp copied at ten times the current
* A group turning on dumps its shaping capacitor into this rail. On vcasp itself the bump pinched every
* cascode and the unit branches for about 10 ns, so the tail current dipped before it rose on a hop down.
XMsw_sink vcasp_sw nbias vss vss sg13_lv_nmos w=20u l=1u ng=4
XMsw_dio vcasp_sw vcasp_sw vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
XCsw vcasp_sw vdd cap_cmim w=26u l=26u

* cascode bias, NMOS side
XMvcn_src vcasn k1 vdd vdd sg13_lv_pmos w=7.5u l=0.3u ng=3
XMvcn vcasn vcasn vss vss sg13_lv_nmos w=1u l=1u
XCvcn vcasn vss cap_cmim w=15u l=15u

* reference amplifier on v_ref
XMa1_tail a1_tail nbias vss vss sg13_lv_nmos w=2u l=1u
XMa1_in1 a1_dio s_ref a1_tail vss sg13_lv_nmos w=10u l=1u
XMa1_in2 k1 v_ref a1_tail vss sg13_lv_nmos w=10u l=1u
XMa1_ld1 a1_dio a1_dio vdd vdd sg13_lv_pmos w=4u l=0.3u
XMa1_ld2 k1 a1_dio vdd vdd sg13_lv_pmos w=4u l=0.3u
XCa1 k1 vdd cap_cmim w=12u l=12u

* unit branch, 8 units into 2 R
* Make each R 3.6 % longer than a ladder unit, which sets beta to 0.261 (see the band groups).
XMk1 k1_src k1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
XMk1_cas s_ref vcasp k1_src vdd sg13_lv_pmos w=20u l=0.3u ng=8
XRu1 s_ref ru_mid vss rppd w=2u l=31.8u ; beta = (V_hi - V_lo) R_u / (4 V_ref R_g), R_u both units
XRu2 ru_mid vss vss rppd w=2u l=31.8u

* swing current for the line, 1.06 times the unit branch's
* Set 0.285 V of swing at tt across the line's three 1.88 kohm units, so that band 0 spans 2.0 GHz at slow
* with room for the cold start's first early pulse.
XMk1_swing swing_src k1 vdd vdd sg13_lv_pmos w=21.15u l=0.3u ng=9
XMk1_swing_cas iswing_out vcasp swing_src vdd sg13_lv_pmos w=21.15u l=0.3u ng=9

* reference amplifier on v_lo
XMa2_tail a2_tail nbias vss vss sg13_lv_nmos w=2u l=1u
XMa2_in1 a2_dio s_lo a2_tail vss sg13_lv_nmos w=10u l=1u
XMa2_in2 k2 v_lo a2_tail vss sg13_lv_nmos w=10u l=1u
XMa2_ld1 a2_dio a2_dio vdd vdd sg13_lv_pmos w=4u l=0.3u
XMa2_ld2 k2 a2_dio vdd vdd sg13_lv_pmos w=4u l=0.3u
XCa2 k2 vdd cap_cmim w=12u l=12u

* offset branch, 5 units into 4 R
XMk2 k2_src k2 vdd vdd sg13_lv_pmos w=12.5u l=0.3u ng=5
XMk2_cas s_lo vcasp k2_src vdd sg13_lv_pmos w=12.5u l=0.3u ng=5
XRg1 s_lo rg_mid1 vss rppd w=2u l=30.68u
XRg2 rg_mid1 rg_mid2 vss rppd w=2u l=30.68u
XRg3 rg_mid2 rg_mid3 vss rppd w=2u l=30.68u
XRg4 rg_mid3 vss vss rppd w=2u l=30.68u

* both branches times 4 into p
XMk1_copy p_src k1 vdd vdd sg13_lv_pmos w=80u l=0.3u ng=32
XMk2_copy p_src k2 vdd vdd sg13_lv_pmos w=50u l=0.3u ng=20
XMk_ccas p vcasp p_src vdd sg13_lv_pmos w=130u l=0.3u ng=52
XRg p vss vss rppd w=2u l=31.3u

* level shift both amplifier inputs
* Bias the followers at 80 uA, so that their pole on the amplifier gates stays out of the lag.
XMf_p vdd p pf vss sg13_lv_nmos w=20u l=0.3u ng=2
XMf_p_sink pf nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
XMf_v vdd vctrl vf vss sg13_lv_nmos w=20u l=0.3u ng=2
XMf_v_sink vf nbias vss vss sg13_lv_nmos w=8u l=1u ng=2

* control amplifier, PMOS input
* Bias the tail from iref, not from the unit branch. The output current settles through a pole-zero pair at p,
* the loop's pole against the zero of Rg and the capacitance on p, which cancel when the pair's gm times Rg holds.
* A tail that followed 1/R made that product fall with temperature, so itail kept 9 % of its step 2 ns after
* a vctrl step at the slow corner, and 1/D overshot by 30 % at fast. With a fixed tail, R rises where gm/ID falls.
XMb_ref b_ref nbias vss vss sg13_lv_nmos w=4u l=1u ; 40 uA, 10 uA/um at L=1u like every nbias unit
XMb_ref_dio b_ref b_ref vdd vdd sg13_lv_pmos w=15u l=0.3u ng=6 ; the tail's own diode, 1:1
XMb_tail b_tail b_ref vdd vdd sg13_lv_pmos w=15u l=0.3u ng=6
XMb_in1 b_dio pf b_tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMb_in2 b_out vf b_tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMb_ld1 b_dio b_dio vss vss sg13_lv_nmos w=4u l=0.5u
XMb_ld2 b_out b_dio vss vss sg13_lv_nmos w=4u l=0.5u
XCc b_out cz cap_cmim w=18u l=18u
XRz cz p vss rppd w=2u l=8u

* signal sink on p and its copy
* Keep both sinks at 20 um, about 9 uA/um at tt, since their gates load the amplifier's output: at 60 um the
* itail step took 0.13 ns longer at the slow corner.
XMsig q b_out vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMsig_cas p vcasn q vss sg13_lv_nmos w=40u l=0.5u ng=8
XMcopy zq b_out vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMcopy_cas z vcasn zq vss sg13_lv_nmos w=40u l=0.5u ng=8

* output mirror diode, 32 units
* Keep z bare, with units of 1.25 um at L = 0.18 um, because its gate area is a pole of the delay lag. The diode
* runs at 4.3 uA/um at tt, where the table gives fT 7.1 GHz at L = 0.13 um and 0.44 GHz at L = 1 um, and units
* at 0.18 um took 0.16 ns off itail's step at the slow corner against 0.3 um. At 0.13 um the line block found no
* operating point at tt. The cascodes hold the drains, so the short units keep the band ratios.
XMo_dio z_src z vdd vdd sg13_lv_pmos w=40u l=0.18u ng=32
XMo_dcas z vcasp z_src vdd sg13_lv_pmos w=40u l=0.13u ng=32

* band groups, 34 + 10 + 13 + 17 units
* Step the bands by r = 0.7692, so that I(k+1)(1 - beta x_up) = I(k)(1 - beta) at beta 0.261 and
* x_up 0.15, within 0.5 %. beta sits above 0.25 because the line's delay spans less than its
* current at high current (npn, buffer inputs and load), which the delay rows measure.
XMg34 g34_src z vdd vdd sg13_lv_pmos w=42.5u l=0.18u ng=34
XMg34_cas itail_out vcasp g34_src vdd sg13_lv_pmos w=42.5u l=0.13u ng=34
XMg10 g10_src z vdd vdd sg13_lv_pmos w=12.5u l=0.18u ng=10
XMg10_cas itail_out cg10 g10_src vdd sg13_lv_pmos w=12.5u l=0.13u ng=10
XMg13 g13_src z vdd vdd sg13_lv_pmos w=16.25u l=0.18u ng=13
XMg13_cas itail_out cg13 g13_src vdd sg13_lv_pmos w=16.25u l=0.13u ng=13
XMg17 g17_src z vdd vdd sg13_lv_pmos w=21.25u l=0.18u ng=17
XMg17_cas itail_out cg17 g17_src vdd sg13_lv_pmos w=21.25u l=0.13u ng=17

* band decode, Gray code 00 01 11 10 for bands 0 to 3
Xen10 en10 en13 band0 vdd vss sg13g2_or2_1 ; off in band 3 alone
Xen13 en13 band1 vdd vss sg13g2_inv_1 ; on in bands 0 and 1
Xen17 en17 band1 band0 vdd vss sg13g2_nor2_1 ; on in band 0 alone

* Load each decode output with 10 fF. A band bit with a 30 ps edge otherwise kicks the bare
* output of a gate above vdd, past the 1.6 V rating of its NMOS, at the fast corner.
XCen10 en10 vss cap_cmim w=2.6u l=2.6u
XCen13 en13 vss cap_cmim w=2.6u l=2.6u
XCen17 en17 vss cap_cmim w=2.6u l=2.6u

* cascode gate drivers, low rail at vcasp_sw
XMd10p off10 en10 vdd vdd sg13_lv_pmos w=1u l=0.13u
XRoff10 off10 sw10 vss rppd w=2u l=57.5u ; 8 kohm on the turn-off path alone, so a hop up's group leaves with the preset
XMd10n sw10 en10 vcasp_sw vss sg13_lv_nmos w=4u l=0.13u
XMd13p off13 en13 vdd vdd sg13_lv_pmos w=1u l=0.13u
XRoff13 off13 sw13 vss rppd w=2u l=57.5u
XMd13n sw13 en13 vcasp_sw vss sg13_lv_nmos w=4u l=0.13u
XMd17p off17 en17 vdd vdd sg13_lv_pmos w=1u l=0.13u
XRoff17 off17 sw17 vss rppd w=2u l=57.5u
XMd17n sw17 en17 vcasp_sw vss sg13_lv_nmos w=4u l=0.13u

* shape band steps
* Turn a group on through about 6 kohm and off through 14 kohm into its 0.2 pF gate cap. The line's current must
* follow the vctrl preset (1.3 ns to 63 % at tt for a hop up, 1.7 ns for a hop down) through the V-to-I, whose
* itail makes 63 % of a vctrl step in about 0.55 ns at tt. A cascode stops early in its gate's rise and starts
* late in its fall, so the turn-off needs the larger resistor: the line's 1/D then makes 63 % of a band step in
* 1.9 ns going up and 2.6 ns going down at tt. With 8 kohm on, the hop down ran 15 ps late at tt once the V-to-I
* was made faster.
XRs10 sw10 cg10 vss rppd w=2u l=43u
XCs10 cg10 vdd cap_cmim w=12u l=12u
XRs13 sw13 cg13 vss rppd w=2u l=43u
XCs13 cg13 vdd cap_cmim w=12u l=12u
XRs17 sw17 cg17 vss rppd w=2u l=43u
XCs17 cg17 vdd cap_cmim w=12u l=12u

* wire
Cw_itail itail_out vss 20f
Cw_iswing iswing_out vss 20f
Cw_nbias nbias vss 100f
Cw_vctrl vctrl vss 5f
Cw_band0 band0 vss 5f
Cw_band1 band1 vss 5f

.ends tail_bias
