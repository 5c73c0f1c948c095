* Control window, behavioural
.subckt vc_window vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd vss
blo v_lo vss v = v(vdd)*0.5/1.2
bref v_ref vss v = v(vdd)*0.4/1.2
bhi cmp_hi vss v = v(vdd)*(v(vctrl) > v(vdd)*0.7/1.2)
blw cmp_lo vss v = v(vdd)*(v(vctrl) < v(vdd)*0.5/1.2)

* preset: V_lo on both strobes, V_dn on preset_dn alone, V_up on preset_up alone, 1 ns into 1 pF
btap tap vss v = v(vdd)*((v(preset_dn) > 0.6) ? ((v(preset_up) > 0.6) ? 0.5 : 0.6766) : 0.53)/1.2
bpreset vss vctrl i = ((v(preset_up) > 0.6) || (v(preset_dn) > 0.6))*(v(tap) - v(vctrl))/1k
.ends vc_window
