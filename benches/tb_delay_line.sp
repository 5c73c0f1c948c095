* Delay line testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param SWSOA=1
.option warn=1
.options method=trap

.param itail_value=440u period=333p

.include ../spice/clk_rx.sp
.include ../spice/delay_line.sp
.include ../spice/phase_buf.sp
.include ../spice/pi_input.sp

* supplies
vcml_line vcml_line 0 {vcml}
vdd_line vdd_line 0 {vdd}
vcml_load vcml 0 {vcml}
vdd_load vdd 0 {vdd}

* bias
iref vdd nbias 50u
xn_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
iitail vdd itail_in {itail_value}
iiswing vdd iswing_in 54u
.nodeset v(itail_in)=0.6 v(nbias)=0.48 v(xline.load_gate)=1.7 v(xline.mirror_gate)=1.7

* clock from its crossing, 50 ohm each side, 30 ps edges
vclock_p source_p start_p pulse({vcml-0.6} {vcml} 0 37.5p 37.5p {period/2-37.5p} {period})
vclock_n source_n start_n pulse({vcml} {vcml-0.6} 0 37.5p 37.5p {period/2-37.5p} {period})
vstart_p start_p 0 pwl(0 0.3 37.5p 0)
vstart_n start_n 0 pwl(0 -0.3 37.5p 0)
rsource_p source_p clock_p 50
rsource_n source_n clock_n 50

* receiver and line under test
xrx clock_p clock_n rx_p rx_n nbias vcml vdd 0 clk_rx
xline rx_p rx_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail_in iswing_in vcml_line
+ vdd_line 0 delay_line

* phase buffers, each with four lane inputs and one detector input
xb0 tap0_p tap0_n b0_p b0_n nbias vcml vdd 0 phase_buf
xb1 tap1_p tap1_n b1_p b1_n nbias vcml vdd 0 phase_buf
xb2 tap2_p tap2_n b2_p b2_n nbias vcml vdd 0 phase_buf
xb3 tap3_p tap3_n b3_p b3_n nbias vcml vdd 0 phase_buf
xb4 tap4_p tap4_n b4_p b4_n nbias vcml vdd 0 phase_buf
xl00 b0_p b0_n l00_p l00_n nbias vcml vdd 0 pi_input
xl01 b0_p b0_n l01_p l01_n nbias vcml vdd 0 pi_input
xl02 b0_p b0_n l02_p l02_n nbias vcml vdd 0 pi_input
xl03 b0_p b0_n l03_p l03_n nbias vcml vdd 0 pi_input
xl04 b0_p b0_n l04_p l04_n nbias vcml vdd 0 pi_input
xl10 b1_p b1_n l10_p l10_n nbias vcml vdd 0 pi_input
xl11 b1_p b1_n l11_p l11_n nbias vcml vdd 0 pi_input
xl12 b1_p b1_n l12_p l12_n nbias vcml vdd 0 pi_input
xl13 b1_p b1_n l13_p l13_n nbias vcml vdd 0 pi_input
xl14 b1_p b1_n l14_p l14_n nbias vcml vdd 0 pi_input
xl20 b2_p b2_n l20_p l20_n nbias vcml vdd 0 pi_input
xl21 b2_p b2_n l21_p l21_n nbias vcml vdd 0 pi_input
xl22 b2_p b2_n l22_p l22_n nbias vcml vdd 0 pi_input
xl23 b2_p b2_n l23_p l23_n nbias vcml vdd 0 pi_input
xl24 b2_p b2_n l24_p l24_n nbias vcml vdd 0 pi_input
xl30 b3_p b3_n l30_p l30_n nbias vcml vdd 0 pi_input
xl31 b3_p b3_n l31_p l31_n nbias vcml vdd 0 pi_input
xl32 b3_p b3_n l32_p l32_n nbias vcml vdd 0 pi_input
xl33 b3_p b3_n l33_p l33_n nbias vcml vdd 0 pi_input
xl34 b3_p b3_n l34_p l34_n nbias vcml vdd 0 pi_input
xl40 b4_p b4_n l40_p l40_n nbias vcml vdd 0 pi_input
xl41 b4_p b4_n l41_p l41_n nbias vcml vdd 0 pi_input
xl42 b4_p b4_n l42_p l42_n nbias vcml vdd 0 pi_input
xl43 b4_p b4_n l43_p l43_n nbias vcml vdd 0 pi_input
xl44 b4_p b4_n l44_p l44_n nbias vcml vdd 0 pi_input

.control
set num_threads=1
let currents = vector(2)
let currents[0] = 440u
let currents[1] = 150u
let periods = vector(2)
let periods[0] = 333p
let periods[1] = 1n
let failures = 0
let index = 0
let tail = 0
let period_now = 0
let stop = 0
let from = 0

* the most and the least tail current of the typical bands
while index < 2
  let tail = currents[$&index]
  let period_now = periods[$&index]
  let stop = 3n + 6*period_now
  let from = 3n
  let tail_ua = 1e6*tail
  echo "tb_delay_line: itail $&tail_ua uA, period $&period_now"
  alterparam itail_value = $&tail
  alterparam period = $&period_now
  reset
  tran 2p $&stop 0 5p
  let tap0 = v(tap0_p) - v(tap0_n)
  let tap4 = v(tap4_p) - v(tap4_n)
  let supply_power = -(v(vcml_line)*i(vcml_line) + v(vdd_line)*i(vdd_line))

  * delay tap0 to tap4 over one rising and one falling edge, swing and power
  let rise_in = -1
  let rise_out = -1
  let fall_in = -1
  let fall_out = -1
  meas tran rise_in when tap0=0 rise=1 td=$&from
  meas tran rise_out when tap4=0 rise=1 td=$&rise_in
  meas tran fall_in when tap0=0 fall=1 td=$&from
  meas tran fall_out when tap4=0 fall=1 td=$&fall_in
  let top = -1
  let bottom = -1
  let power = -1
  let itail_level = -1
  meas tran top max v(tap4_p) from=$&from to=$&stop
  meas tran bottom min v(tap4_p) from=$&from to=$&stop
  meas tran power avg supply_power from=$&from to=$&stop
  meas tran itail_level avg v(itail_in) from=$&from to=$&stop
  if (rise_in < 0) | (rise_out < 0) | (fall_in < 0) | (fall_out < 0) | (top < 0) | (bottom < 0) | (power < 0) | (itail_level < 0)
    echo "tb_delay_line: FAIL, a measurement failed at $&tail_ua uA"
    quit 1
  end
  let delay_ps = 0.5e12*(rise_out - rise_in + fall_out - fall_in)
  let swing_mv = 1e3*(top - bottom)
  let power_mw = 1e3*power
  echo "itail_ua = $&tail_ua"
  echo "delay_ps = $&delay_ps"
  echo "swing_mv = $&swing_mv"
  echo "power_mw = $&power_mw"
  echo "itail_in_v = $&itail_level"
  let index = index + 1
end
echo "tb_delay_line: done"
quit 0
.endc
.end
