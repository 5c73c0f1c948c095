* Control window and preset

.subckt vc_window vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd vss

* preset ladder, 4 kohm units, taps at 0.4 0.5 0.53 0.6766 0.7 of 1.2
* Its taps feed only the preset switches, whose gate charge kicks them when a strobe ends.
XRl1 vss l1 vss rppd w=2u l=30.684u
XRl2 l1 l2 vss rppd w=2u l=30.684u
XRl3 l2 l3 vss rppd w=2u l=30.684u
XRl4 l3 p_ref vss rppd w=2u l=30.684u
XRl5 p_ref p_lo vss rppd w=2u l=30.684u
XRl6 p_lo v_up vss rppd w=2u l=9.016u
XRl7 v_up v_dn vss rppd w=2u l=45.11u
XRl8 v_dn p_hi vss rppd w=2u l=6.973u
XRl9 p_hi h1 vss rppd w=2u l=30.684u
XRl10 h1 h2 vss rppd w=2u l=30.684u
XRl11 h2 h3 vss rppd w=2u l=30.684u
XRl12 h3 h4 vss rppd w=2u l=30.684u
XRl13 h4 vdd vss rppd w=2u l=30.684u

* reference ladder, the same segments, for the comparators and the V-to-I
* A switch-free copy: a strobe's end kicked the shared ladder's V_lo by 9 mV and v_ref by 5 mV, and the V-to-I
* moved the line's delay by 7 ps with vctrl still (design notes, hop down against the model).
XRr1 vss r1 vss rppd w=2u l=30.684u
XRr2 r1 r2 vss rppd w=2u l=30.684u
XRr3 r2 r3 vss rppd w=2u l=30.684u
XRr4 r3 v_ref vss rppd w=2u l=30.684u
XRr5 v_ref v_lo vss rppd w=2u l=30.684u
XRr6 v_lo r_up vss rppd w=2u l=9.016u
XRr7 r_up r_dn vss rppd w=2u l=45.11u
XRr8 r_dn v_hi vss rppd w=2u l=6.973u
XRr9 v_hi r5 vss rppd w=2u l=30.684u
XRr10 r5 r6 vss rppd w=2u l=30.684u
XRr11 r6 r7 vss rppd w=2u l=30.684u
XRr12 r7 r8 vss rppd w=2u l=30.684u
XRr13 r8 vdd vss rppd w=2u l=30.684u

* tap decoupling
XCplo p_lo vss cap_cmim w=10u l=10u
XCup v_up vss cap_cmim w=10u l=10u
XCdn v_dn vss cap_cmim w=10u l=10u
XCref v_ref vss cap_cmim w=10u l=10u
XClo v_lo vss cap_cmim w=10u l=10u
XChi v_hi vss cap_cmim w=10u l=10u

* high comparator, first stage
XMh_tail h_tail nbias vss vss sg13_lv_nmos w=1u l=1u
XMh_in1 h_dio v_hi h_tail vss sg13_lv_nmos w=2u l=0.5u
XMh_in2 h_o1 vctrl h_tail vss sg13_lv_nmos w=2u l=0.5u
XMh_ld1 h_dio h_dio vdd vdd sg13_lv_pmos w=2u l=0.5u
XMh_ld2 h_o1 h_dio vdd vdd sg13_lv_pmos w=2u l=0.5u

* high comparator, gain stage and sampler
XMh_cs h_o2 h_o1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XMh_sink h_o2 nbias vss vss sg13_lv_nmos w=1u l=1u
Xh_inv1 h_o3 h_o2 vdd vss sg13g2_inv_1
Xh_inv2 h_d h_o3 vdd vss sg13g2_inv_1
Xh_ff cmp_hi clk_ctrl h_d vdd vdd vss sg13g2_dfrbpq_1

* low comparator, first stage
XMl_tail l_tail nbias vss vss sg13_lv_nmos w=1u l=1u
XMl_in1 l_dio vctrl l_tail vss sg13_lv_nmos w=2u l=0.5u
XMl_in2 l_o1 v_lo l_tail vss sg13_lv_nmos w=2u l=0.5u
XMl_ld1 l_dio l_dio vdd vdd sg13_lv_pmos w=2u l=0.5u
XMl_ld2 l_o1 l_dio vdd vdd sg13_lv_pmos w=2u l=0.5u

* low comparator, gain stage and sampler
XMl_cs l_o2 l_o1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XMl_sink l_o2 nbias vss vss sg13_lv_nmos w=1u l=1u
Xl_inv1 l_o3 l_o2 vdd vss sg13g2_inv_1
Xl_inv2 l_d l_o3 vdd vss sg13g2_inv_1
Xl_ff cmp_lo clk_ctrl l_d vdd vdd vss sg13g2_dfrbpq_1

* preset decode: V_lo on both strobes, V_dn on preset_dn alone, else V_up
Xdn_inv preset_dn_b preset_dn vdd vss sg13g2_inv_1
Xlo_nand sel_lo_b preset_up preset_dn vdd vss sg13g2_nand2_1
Xlo_inv sel_lo sel_lo_b vdd vss sg13g2_inv_1
Xdn_nor sel_dn preset_up preset_dn_b vdd vss sg13g2_nor2_1
Xdn_sel_inv sel_dn_b sel_dn vdd vss sg13g2_inv_1
Xen_nor preset_off preset_up preset_dn vdd vss sg13g2_nor2_1
Xen_inv preset_on preset_off vdd vss sg13g2_inv_1

* tap switches into the buffer's input
* The buffer input rests on V_up with no strobe, so a strobe never starts from a floating node.
XMs_upn buf_in preset_dn_b v_up vss sg13_lv_nmos w=1u l=0.13u ; 4 um settled no faster and kicked V_lo by 4 mV
XMs_upp buf_in preset_dn v_up vdd sg13_lv_pmos w=1u l=0.13u
XMs_dnn buf_in sel_dn v_dn vss sg13_lv_nmos w=1u l=0.13u
XMs_dnp buf_in sel_dn_b v_dn vdd sg13_lv_pmos w=1u l=0.13u
XMs_lon buf_in sel_lo p_lo vss sg13_lv_nmos w=1u l=0.13u
XMs_lop buf_in sel_lo_b p_lo vdd sg13_lv_pmos w=1u l=0.13u

* preset buffer, input stage
* Every branch runs at 2.5 uA/um of load width, as the output stage does, so the buffer has no systematic offset.
XMp_tail p_tail nbias vss vss sg13_lv_nmos w=8u l=1u ; 80 uA, at 60 uA a V_hi to V_lo preset undershot by 5 mV at fast
XMp_in1 p_dio buf_out p_tail vss sg13_lv_nmos w=16u l=0.5u ; 24 um and wider settled the preset 0.8 ns later at slow
XMp_in2 p_o1 buf_in p_tail vss sg13_lv_nmos w=16u l=0.5u
XMp_ld1 p_dio p_dio vdd vdd sg13_lv_pmos w=16u l=0.3u
XMp_ld2 p_o1 p_dio vdd vdd sg13_lv_pmos w=16u l=0.3u

* preset buffer, output stage
* The fixed sink carries the whole integrator current of a preset downwards, up to about 150 uA.
XMp_cs buf_out p_o1 vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32
XMp_sink buf_out nbias vss vss sg13_lv_nmos w=40u l=1u ng=8 ; 400 uA, at 200 uA vctrl undershot V_lo by 10 mV at fast
XCp_c p_o1 p_cz cap_cmim w=8u l=8u ; 12 um undershot V_lo by 3 mV at fast, 6 um settled 0.5 to 1.3 ns later
XRp_z p_cz buf_out vss rppd w=2u l=3.75u ; 0.5 kohm, about 2.5/gm of the output stage

* preset switch, series resistor sets about 1 ns with 1 pF
XRp_out buf_out sw_in vss rppd w=2u l=3.6u
XMsw_n vctrl preset_on sw_in vss sg13_lv_nmos w=8u l=0.13u
XMsw_p vctrl preset_off sw_in vdd sg13_lv_pmos w=16u l=0.13u

* wire
Cw_vctrl vctrl vss 5f
Cw_v_lo v_lo vss 10f
Cw_v_ref v_ref vss 10f
Cw_cmp_hi cmp_hi vss 5f
Cw_cmp_lo cmp_lo vss 5f

.ends vc_window
