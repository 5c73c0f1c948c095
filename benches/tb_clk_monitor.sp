* Clock loss monitor testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vcml=2.5
.temp 27
.option warn=1
.param SWSOA=1
.options method=trap chgtol=1e-16 abstol=1e-11
.include clock_source.inc
.include ../spice/clk_rx.sp
.include ../spice/phase_buf.sp
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/clk_monitor.sp
.param fclk=1.5e9
.param stop_time=0.1
.param stop_level=0
.csparam fclk=1.5e9

* supplies and bias
vvcml vcml 0 {vcml}
vvdd vdd 0 {vdd}
iref vdd nbias 50u
xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
.nodeset v(nbias)=0.5

* clock path
xsource ck_p ck_n vcml clock_source freq={fclk} stop={stop_time} level={stop_level}
xrx ck_p ck_n tap0_p tap0_n nbias vcml vdd 0 clk_rx
xbd tap0_p tap0_n bd_p bd_n nbias vcml vdd 0 phase_buf
xdiv1 bd_p bd_n div1_p div1_n nbias vcml vdd 0 div2_cml
xdiv2 div1_p div1_n div2_p div2_n nbias vcml vdd 0 div2_cml
xdiv3 div2_p div2_n div3_p div3_n nbias vcml vdd 0 div2_cml
xc2c div3_p div3_n ck_cmos nbias vcml vdd 0 cml2cmos
xmonitor ck_cmos bd_p bd_n clock_lost nbias vcml vdd 0 clk_monitor
cload clock_lost 0 10f

.control
set num_threads=1
let step = 1/fclk/150

* running clock
echo "case 1: running clock at 1.5 GHz"
tran $&step 110n 0 $&step
meas tran running_lost_max max v(clock_lost) from=20n to=110n
if running_lost_max < 0.6
  let running_trips = 0
else
  let running_trips = 1
end
print running_trips

* clock held at a level
echo "case 2: clock stops with ck_p high"
alterparam stop_time = 20n
alterparam stop_level = 1
reset
tran $&step 140n 0 $&step
meas tran level_trip when v(clock_lost)=0.6 rise=1 td=20n
let trip_level_ns = (level_trip - 20e-9)*1e9
print trip_level_ns

* clock held balanced
echo "case 3: clock stops with ck_p = ck_n"
alterparam stop_level = 0
reset
tran $&step 140n 0 $&step
meas tran balanced_trip when v(clock_lost)=0.6 rise=1 td=20n
meas tran ck_edges_after_stop when v(ck_cmos)=0.6 rise=3 td=40n
let trip_balanced_ns = (balanced_trip - 20e-9)*1e9
print trip_balanced_ns
.endc
.end
