* Delay line testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param SWSOA=1
.option warn=1
.options method=trap

.param vdd_value=1.2 vcml_value=2.5
.param itail_value=400u period=500p

.include ../spice/delay_line.sp

* input stage copy with resistor loads
.subckt driver_stage in_p in_n out_p out_n bias vcml vdd vss
xq_a out_n in_p emitter vss npn13G2 Nx=1
xq_b out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1
xn_tail source bias vss vss sg13_lv_nmos w=40u l=1u ng=4
xr_a vcml out_n vss rppd w=2u l=5.2u
xr_b vcml out_p vss rppd w=2u l=5.2u
.ends driver_stage

* phase buffer input stand-in
.subckt buffer_input in_p in_n vcml vss
xq_a out_n in_p emitter vss npn13G2 Nx=1
xq_b out_p in_n emitter vss npn13G2 Nx=1
xr_a vcml out_n vss rppd w=4u l=2u
xr_b vcml out_p vss rppd w=4u l=2u
xr_tail emitter vss vss rppd w=4u l=11u
.ends buffer_input

* supplies
vcml_line vcml_line 0 'vcml_value'
vdd_line vdd_line 0 'vdd_value'
vcml_load vcml 0 'vcml_value'
vdd_load vdd 0 'vdd_value'

* bias
iref vdd bias 50u
xn_bias bias bias 0 0 sg13_lv_nmos w=5u l=1u
iitail vdd itail_in 'itail_value'
* Seed both diode nodes. Without it the operating point fails at the fast corner.
.nodeset v(itail_in)=0.45 v(bias)=0.45

* clock source and termination
vclock_p clock_p_open 0 pulse('vcml_value' 'vcml_value-0.6' 0 30p 30p 'period/2-30p' 'period')
vclock_n clock_n_open 0 pulse('vcml_value-0.6' 'vcml_value' 0 30p 30p 'period/2-30p' 'period')
rsource_p clock_p_open clock_p 50
rsource_n clock_n_open clock_n 50
xr_termination_p vcml clock_p 0 rppd w=4u l=0.5u
xr_termination_n vcml clock_n 0 rppd w=4u l=0.5u

* line under test
xdriver clock_p clock_n tap0_p tap0_n bias vcml vdd 0 driver_stage
xline tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail_in vcml_line vdd_line 0 delay_line

* tap loads
xdummy_stage tap4_p tap4_n dummy_p dummy_n bias vcml vdd 0 driver_stage
xbuffer0_a tap0_p tap0_n vcml 0 buffer_input
xbuffer0_b tap0_p tap0_n vcml 0 buffer_input
xbuffer1_a tap1_p tap1_n vcml 0 buffer_input
xbuffer1_b tap1_p tap1_n vcml 0 buffer_input
xbuffer2_a tap2_p tap2_n vcml 0 buffer_input
xbuffer2_b tap2_p tap2_n vcml 0 buffer_input
xbuffer3_a tap3_p tap3_n vcml 0 buffer_input
xbuffer3_b tap3_p tap3_n vcml 0 buffer_input
xbuffer4_a tap4_p tap4_n vcml 0 buffer_input
xbuffer4_b tap4_p tap4_n vcml 0 buffer_input

.control
set num_threads=1

* Judge device ratings from the transient lines that begin with 'Instance:'. The OSDI(debug)
* lines printed while the operating point converges are not rating checks.

* run 400 uA at 2 GHz
echo "running itail 400 uA, clock 2.0 GHz"
tran 2p 20n 0 2p
let tap0 = v(tap0_p)-v(tap0_n)
let tap4 = v(tap4_p)-v(tap4_n)
let supply_power = -(v(vcml_line)*i(vcml_line) + v(vdd_line)*i(vdd_line))
meas tran high_rise_in when tap0=0 rise=30
meas tran high_rise_out when tap4=0 rise=30
meas tran high_fall_in when tap0=0 fall=30
meas tran high_fall_out when tap4=0 fall=30
meas tran high_top max v(tap4_p) from=16n to=20n
meas tran high_bottom min v(tap4_p) from=16n to=20n
meas tran high_power avg supply_power from=16n to=20n
meas tran high_itail avg v(itail_in) from=16n to=20n
let delay_ps = 0.5e12*(high_rise_out - high_rise_in + high_fall_out - high_fall_in)
let swing_mv = 1e3*(high_top - high_bottom)
let power_mw = 1e3*high_power
let itail_v = high_itail

* check the measurements
if (delay_ps < 50) | (swing_mv < 50) | (power_mw < 0.5)
  echo "error: a measurement failed"
end
echo "itail_ua = 400"
echo "delay_ps = $&delay_ps"
echo "swing_mv = $&swing_mv"
echo "power_mw = $&power_mw"
echo "itail_in_v = $&itail_v"

* run 142 uA at 1.0 GHz
* Clock the low current at 1.0 GHz, whose half period is close to the line delay, so the taps
* settle as far as they do in lock.
echo "running itail 142 uA, clock 1.0 GHz"
alterparam itail_value=142u
alterparam period=1n
reset
tran 2p 40n 0 2p
let tap0 = v(tap0_p)-v(tap0_n)
let tap4 = v(tap4_p)-v(tap4_n)
let supply_power = -(v(vcml_line)*i(vcml_line) + v(vdd_line)*i(vdd_line))
meas tran low_rise_in when tap0=0 rise=30
meas tran low_rise_out when tap4=0 rise=30
meas tran low_fall_in when tap0=0 fall=30
meas tran low_fall_out when tap4=0 fall=30
meas tran low_top max v(tap4_p) from=32n to=40n
meas tran low_bottom min v(tap4_p) from=32n to=40n
meas tran low_power avg supply_power from=32n to=40n
meas tran low_itail avg v(itail_in) from=32n to=40n
let delay_ps = 0.5e12*(low_rise_out - low_rise_in + low_fall_out - low_fall_in)
let swing_mv = 1e3*(low_top - low_bottom)
let power_mw = 1e3*low_power
let itail_v = low_itail

* check the measurements
if (delay_ps < 50) | (swing_mv < 50) | (power_mw < 0.5)
  echo "error: a measurement failed"
end
echo "itail_ua = 142"
echo "delay_ps = $&delay_ps"
echo "swing_mv = $&swing_mv"
echo "power_mw = $&power_mw"
echo "itail_in_v = $&itail_v"
.endc
.end
