# wanderproof-lane-dll

wanderproof-lane-dll is the eight-phase receive clock of a four-lane quarter-rate receiver on IHP SG13G2. It takes a
forwarded clock of 1.5 to 2.0 GHz (6 to 8 Gb/s) and sets four differential npn13G2 CML delay stages to half a clock
period, which gives eight phases 45 degrees apart (62.5 ps at 2.0 GHz). Each lane has a 4-bit phase interpolator that
steers tail current between two adjacent phases. The line's tail current comes in four geometric bands, and a band
hop presets the control voltage so that the tail current, and every phase, stays where it was.

```
 ck_p/n -> clk_rx -> rx -> [stage0] -> tap0 -> [stage1] -> tap1 -> ... -> [stage4] -> tap4 -> [stage5, dummy]
                     |      delay_line, tail current I_band(band) * (1 - beta * x(vctrl))
   phase_buf b0..b3 on tap0..tap3 -> ph0..ph3 -> pi_input x4 -> pi x4 -> lane_ck[3:0]   phase_buf b4 on tap4
   b0 (ref) ------------------------> pd <------------------------------------------ b4 (fb, inverted)
                                       | late/early           order_ok (b2 sampled on b0 falling)
                                  charge_pump -> vctrl (1 pF) <- vc_window (ladder, comparators, preset)
                                                   |                    | cmp_hi, cmp_lo
                                               tail_bias <- band[1:0] -- controller <- clk_ctrl
   rx -> bd -> div2_cml x3 -> cml2cmos -> div2_cmos -> clk_ctrl (f/16) ; clk_monitor -> clock_lost
```

Tap 0 is driven by a stage of the line's own design, and tap 4 carries a dummy fifth stage, so every tap sees
the same drive and load and the eight phases come out evenly spaced.

The datasheet (`doc/datasheet.rst`) is written for the integrator: ports and registers, operating conditions, the
results by corner, power by block, the band plan, the spacing against the forwarded clock's duty cycle, the jitter
estimate and the plots. The loop model is described in `doc/model.rst`, the controller in `doc/controller.rst`,
the random-jitter estimate in `doc/jitter.rst`, the duty-cycle sweep in `doc/duty_cycle.rst`, the corner crossings
in `doc/crossings.rst`, every design failure met so far with its cause and fix in `doc/design_notes.rst`, and the
review findings with the test that covers each in `doc/design_review.rst`.

## Results

Every figure below that a bench of the delay line, loop, hop, start, detector and pump or monitor gives comes
from the extracted delay line and the other blocks' schematics, simulated in ngspice 45 with the kit's models,
junction areas and estimated wire loads, in the CI run of commit 205f686 (`make check` on a clean clone with an
empty HOME). The loop figures at fast and 1.5 GHz come from a run of the loop bench alone on the next commit,
because the CI run's first operating point at that corner failed (design notes, no operating point with the
extracted line). The pump and interpolator figures come from schematics alone. Each figure is judged against the
specification's limit or a row of the project's own. Line runs hold
`vctrl`, so they run on `benches/line_block.sp`, the core without detector, pump and divider chain.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| lowest locking frequency | 1.064 GHz | 0.862 GHz | 1.354 GHz | at most 1.5 GHz | line |
| highest locking frequency | 3.041 GHz | 2.328 GHz | 3.991 GHz | at least 2.0 GHz | line |
| smallest band overlap | 14.6 % | 12.0 % | 14.9 % | at least 10 % | line |
| beta of bands 0 to 3 | 0.240 to 0.263 | 0.233 to 0.246 | 0.243 to 0.274 | 0.225 to 0.275 (own row) | line |
| delay lag behind a vctrl step | 789 ps | 1277 ps (open) | 578 ps | at most 1061 ps (own row) | line |
| size of the first phase error of the loop run, 1.5 / 2.0 GHz | 47.9 / 48.4 ps | 47.5 / 49.3 ps | 44.0 / 48.0 ps | at least 40 ps (own row) | loop |
| held cycles, 1.5 / 2.0 GHz | 123 / 115 | 119 / 106 | 123 / 117 | at least 100 | loop |
| static phase error, 1.5 / 2.0 GHz | 0.16 / 0.40 ps | 1.14 / 2.48 ps | 0.36 / 0.27 ps | at most 15 ps | loop |
| spacing error of the eight phases, 1.5 / 2.0 GHz (no mismatch) | 1.41 / 0.64 ps | 2.08 / 1.11 ps | 1.21 / 0.64 ps | | loop |
| power at 2.0 GHz, both supplies, in lock | 131.2 mW | | | at most 160 mW at tt | loop |
| phase shift through a hop up / down | 13.7 / 13.6 ps | 9.5 / 11.0 ps | 21.4 / 25.4 ps | at most 30 ps | hop |
| phase shift through a null hop | 0.43 ps | 0.26 ps | 0.72 ps | at most 2 ps (own row) | hop |
| glitches through a hop up / down | 0 / 0 | 0 / 0 | 0 / 0 | none | hop |
| model against transistors through a hop up / down | 20.3 / 20.1 % (open) | 11.3 / 18.7 % | 19.8 / 20.6 % (open) | at most 20 % (own row) | hop |
| vctrl from V_lo when pd_en rises after the cold-start strobes, 1.5 / 2.0 GHz | 0.59 / 1.50 mV | 0.54 / 0.61 mV | 0.54 / 0.72 mV | at most 5 mV (own row) | start |
| first pump step after a cold start over one early pulse, 1.5 / 2.0 GHz | 1.042 / 1.062 | 1.013 / 1.065 | 1.131 / 1.136 | 0.75 to 1.25 (own row) | start |
| first pump step after a cold start, 1.5 / 2.0 GHz | +27.5 / +13.2 mV | +17.4 / +4.5 mV | +37.8 / +21.8 mV | above 0.5 mV (own row) | start |
| pump source current over the window | 175.5 to 178.3 uA | 171.2 to 176.3 uA | 178.0 to 180.5 uA | 157.5 to 192.5 uA (own row) | pump |
| pump sink current over the window | 177.4 uA | 175.8 to 176.0 uA | 178.9 uA | 157.5 to 192.5 uA (own row) | pump |
| pump mismatch | 1.0 % | 2.6 % | 0.9 % | at most 5 % (own row) | pump |
| capacitance of the idle pump on vctrl | 0.876 pF | 0.962 to 0.967 pF | 0.794 pF | 0.75 to 1.05 pF (own row) | pump |
| pump current from -40 to 125 C, largest change (stretch) | 4.1 % | 8.0 % | 6.2 % | printed | pump |
| idle pump leakage at -40 and 125 C, largest (stretch) | 181 nA | 256 nA | 244 nA | printed | pump |
| detector and pump offset at V_lo, mid-window, V_hi | 0.92 to 1.15 ps | 0.82 to 1.15 ps | 0.24 to 0.34 ps | at most 5 ps (own row) | pd_pump |
| detector and pump gain | 171 to 173 uA | 173 to 177 uA | 171 to 173 uA | | pd_pump |
| errors with the wrong charge sign | 0 | 0 | 0 | none (own row) | pd_pump |
| first pulse pairs after pd_en that pair the wrong edges | 0 | 0 | 0 | none (own row) | pd_pump |
| clock_lost after the clock stops with ck_p = ck_n / at a level | 22.3 / 47.3 ns | 24.3 / 53.5 ns | 20.7 / 40.8 ns | at most 100 ns (own rows) | monitor |
| clock_lost trips with the clock running | 0 | 0 | 0 | none (own row) | monitor |
| interpolator input load spread over the lane codes | 0.022 fF | 0.010 fF | 0.029 fF | at most 0.5 fF (own row) | pi_input |
| delay of the drawn line alone, tap 0 to tap 4, band 0 at x = 0 | 177.8 ps | 222.8 ps | 139.8 ps | at most 250 ps | line_alone |

The loop bench runs the whole IP for power at the typical corner only, where the specification bounds it; the
earlier runs at the other corners gave 120.8 mW (slow) and 143.0 mW (fast) on commit 7c9e2dd.

### Interpolators

A lane code steps one code a `clk_ctrl` cycle, and each step moves one current unit of the lane, so a lane
can be stepped while the clock runs. The figures below come from the schematic, in the CI run of commit 205f686.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| DNL over a full turn, 1.5 / 2.0 GHz | 0.153 / 0.121 LSB | 0.129 / 0.186 LSB | 0.257 / 0.153 LSB | at most 0.5 LSB | pi |
| INL over a full turn, 1.5 / 2.0 GHz | 0.43 / 0.29 LSB | 0.32 / 0.37 LSB | 0.63 / 0.42 LSB | printed | pi |
| largest excursion from the new phase after a step of one code, 1.5 / 2.0 GHz | 1.09 / 1.47 LSB | 1.37 / 1.65 LSB | 1.08 / 1.11 LSB | at most 2 LSB (own row) | pi_step |
| cycles until within half an LSB, 1.5 / 2.0 GHz | 1 / 1 | 1 / 2 | 1 / 1 | at most 2 (own row) | pi_step |
| smallest lane swing from the step on, 1.5 / 2.0 GHz | 99.9 / 99.7 % | 99.2 / 98.0 % | 99.9 / 99.9 % | at least 80 % (own row) | pi_step |

![One lane's phase through a step from code 16 to 15 at tt and 2.0 GHz, on the binary-weighted lane and on the even and odd selectors (schematic, tools/plot_pi_step.py)](doc/images/pi_step.png)

### Model and controller

The loop model (`doc/model.rst`) runs on block figures that the model bench measures at each corner, and the
loop and hop benches compare it with each transistor run. The controller is RTL in `rtl/`, closed around the model
by a cocotb bench on Icarus Verilog (`doc/controller.rst`). The model bench runs its lock, cold-start and ramp runs
on the same RTL in Icarus, closed around the model as the logic bench closes it.

| figure | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| loop bandwidth over every lock point from 1.5 to 2.0 GHz, lowest / highest | 16.1 / 17.8 MHz | 15.2 / 17.0 MHz | 16.9 / 18.5 MHz | 10 to 40 MHz | model bench, model |
| phase margin, lowest | 83.7 deg | 79.9 deg | 86.6 deg | | model bench, model |
| lock from preset codes, longest | 0.34 us | 0.34 us | 0.36 us | at most 2 us | model bench, model |
| largest phase error through -40 to 125 C in 100 us and back | 6.9 ps | 10.7 ps | 22.4 ps | at most 30 ps | model bench, model |
| band hops in each ramp direction, fewest | 1 | 2 | 1 | at least 1 | model bench, model |
| loss-of-lock events in the ramps | 0 | 0 | 0 | none | model bench, model |
| static offset under drift (stretch) | 1.06 ps | 0.93 ps | 0.30 ps | printed | model bench, model |
| control ripple under drift, peak to peak (stretch) | 0.30 mV | 0.69 mV | 0.13 mV | printed | model bench, model |
| cold start through the band search (stretch) | 0.54 us | 0.45 us | 0.64 us | printed | model bench, model |
| model against transistors, step response, 1.5 / 2.0 GHz | 9.0 / 9.3 % | 3.5 / 4.9 % | 6.5 / 7.5 % | at most 20 % | loop bench, model and extracted line |
| controller cases failed / run, outputs unknown after reset | 0 / 20, 0 | | | none, at least 8, none | logic bench, RTL |

Every figure in this table comes from the CI run of commit 205f686 (`make check` on a clean clone with an
empty HOME), but for the step response at fast and 1.5 GHz, which comes from the loop bench's own run on the next
commit. The model's block figures come from the extracted line and the other blocks' schematics at the same
corner. The lock time is set by the
controller's LOCK_COUNT of 32 controller cycles (512 reference cycles), which the loop's settling does not
exceed at any corner.

The logic bench (`logic`, RTL in Icarus Verilog 13 with cocotb, no corners) runs 20 cases, from cold starts
at 1.5 and 2.0 GHz, a drift ramp with a hop up and a hop down, harmonic, stuck and window losses and a
calibration that can't succeed (the model's bands 15 % narrower) to clock gaps after odd and even numbers of
register writes, back-to-back writes, writes with no forwarded clock, a loss pulse shorter than a 25 MHz
`reg_clk` period and writes at swept phase between unrelated clocks, and two lane cases: every lane code in turn,
and jumps that the controller must slew one code a cycle. Every case also checks the port rules on every cycle
(`pd_hold` exactly with a preset strobe, strobes of one cycle, a band step only with its preset, and each lane
line the decode of its lane's state, moving one weight line or one idle select a cycle).
The cases and what each expects are listed in `doc/controller.rst`.

The CI run of commit 205f686 ended SIGNOFF FAIL: its first operating point of the loop run at fast and 1.5 GHz
failed, which the next commit mends. Every other failing row was held in `signoff/pending`, all five planted
faults were caught, and `signoff/delay_line.toml` ended SIGNOFF PASS (DRC, LVS and `line_alone` on the extracted
line). It took 136.5 core-minutes and 19.7 minutes of wall time on 8 cores, within the 220 core-minutes and 45
minutes that CI must keep to. By bench: loop 39.6 core-minutes (budget 80), hop 33.2 (22), the interpolator
benches 21.0 (22), model 14.3 (12) and its fault run 0.4 (4), line 6.4 (10), start 5.8 (5), detector and pump 5.7
(10), monitor deck 3.7 (5), drawn line 1.6 (5). The hop, model and start benches exceed their own budgets, which
`signoff/pending` holds as `project:ci-budget`; what was cut and what was tried is in `doc/design_notes.rst` (sign-off run
time).

Rows that are not met yet, and parts not built yet, are listed with their figures and causes in
`signoff/pending`, which CI prints at the end of every run. The same blocks at the crossings of the corners
(slow and cold, fast and hot at low supply, slow transistors with fast passives and the reverse) are in
`doc/crossings.rst`.

## Set-up

The project needs the tools of the IHP SG13G2 design machine: ngspice 45 with the kit's OSDI models under
`$PDK_ROOT` (default `/opt/pdk`), Python 3.11, and `signoff`, the sign-off command. Python packages are pinned in
`requirements.txt`.

| command | what it does |
|---|---|
| `make` | closes the loop on transistors at the typical corner, at 1.5 and 2.0 GHz side by side, reports each simulation as it starts and ends, and prints the figures against the specification's limits |
| `make check` | regenerates the sizing tables, runs the unit tests, runs `signoff run` on every configuration in `signoff/`, prints the open items and then the core-minutes and wall time of the whole run |
| `make line`, `make hop`, `make start`, `make model`, `make pi`, `make pi_step` | one bench at one corner (`CORNER=slow`, say) |
| `make logic` | the controller's cocotb bench on Icarus, closed around the loop model |
| `make lint` | Verilator lint (`-Wall`) and a Yosys read of the controller RTL; any warning fails |
| `make layout`, `make extract`, `make layout-image` | the delay line's GDS from `layout/delay_line.py` (`build/gds/`), its extraction (`build/extracted/`), and the picture in `doc/images/` |
| `make line_alone` | the drawn line's own bench at one corner |
| `make line_spacing` | the thirty mismatch samples of the phase spacing row at tt, two at a time (`SAMPLES=30`) |
| `make line_spacing_extras` | seeds 1 and 2 of the spacing bench again with the four lanes on one phase pair and with the detector and pump's own offset, outside CI |
| `make jitter` | the random-jitter estimate at one corner |
| `make flow` | the controller through the kit's OpenROAD flow to a routed block, and its timing and route figures |
| `make duty` | the loop at tt and 2.0 GHz with the forwarded clock at 45 to 55 % duty, outside CI |
| `make tuning`, `make power`, `make lock-plot`, `make pi-plot` | the datasheet's tuning curves, power by block, lock transient and interpolator linearity plots from bench runs, outside CI |
| `make datasheet-results SPEC=build/signoff/dll/spec RUN_NAME="..."` | the datasheet's results table from a sign-off run's values |
| `make crossings` | the shortest bench of each block at the crossings of the corners, outside CI (`doc/crossings.rst`) |
| `make bringup` | the loop closed on the behavioural blocks of `spice/behavioural/` |
| `make tables` | the gm/ID, fT and CML delay tables in `tables/` |

The controller bench needs Icarus Verilog 13 (`/usr/local/bin/iverilog`) and cocotb, and `make lint` needs
Verilator 5 and Yosys with `read_slang`.

`signoff` is the project's sign-off tool. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which is not a release.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each size beside the device. `spice/dll_top.sp` only
connects them and is included by the benches.

The delay line is drawn. `layout/delay_line.py` places the kit's PCells (KLayout, library SG13_dev) and draws
their wires by coordinates. The six stages stand in one row at a 12 um pitch, each with its pair above and below
the axis, so every tap wire runs straight along its side of the row to the next stage. The tail transistors
form a row under the stages with the mirror's diode in the middle, the replica stands beside the dummy stage,
and the swing ladder and the replica amplifier lie to the right. `signoff/delay_line.toml` judges the drawn line
alone (DRC in the kit's deck, LVS, and `line_alone` on the extraction), and in `signoff/dll.toml` every bench
simulates the extracted line. Outside a sign-off run, the benches take the extraction from `build/extracted/`
when it exists. The picture below is drawn by `tools/plot_layout.py` (`make layout-image`) from the GDS.

![Drawn delay line](doc/images/delay_line_layout.png)

| block | supply | function |
|---|---|---|
| clk_rx | vcml | 100 ohm terminated CML receiver |
| delay_line | vcml | four CML stages, a like stage driving tap 0 and a dummy on tap 4, replica-biased loads, tails mirrored from `itail_in` |
| phase_buf | vcml | CML buffer, on every tap (b0 to b4) and on the receiver for the divider (bd) |
| pd | vcml, vdd | tri-state CML phase detector with start-up mask and phase-order sampler |
| charge_pump | vdd, vcml | current-steering pump driven from the CML detector through level shifts whose two drops a slow servo balances, each input follower four devices, 1 pF integrator |
| vc_window | vdd | preset ladder and a switch-free reference ladder, clocked window comparators, vctrl preset driver with three taps (V_lo on both strobes, V_up on `preset_up`, V_dn on `preset_dn`) |
| tail_bias | vdd | band DAC on the Gray-coded band bus and V-to-I with a ratio-set beta, `nbias` for every fixed tail |
| div2_cml, cml2cmos, div2_cmos | vcml, vdd | divider chain to `clk_ctrl` at f/16 |
| clk_monitor | vdd, vcml | missing-edge timer and amplitude squelch, `clock_lost` |
| pi_input, pi | vcml, vdd | always-on interpolator input stage, and the lane interpolator: an even and an odd bus on 4:1 selectors and 16 thermometer units between them |
| dll_ctrl | vdd | controller in SystemVerilog (`rtl/`): cold start, band search, lock, drift hops, loss of lock and the register port (`doc/controller.rst`) |

| port | direction | description |
|---|---|---|
| ck_p, ck_n | in | forwarded clock, CML, 100 ohm differential |
| ph_p/n[3:0] | out | eight phases, CML |
| lane_ck_p/n[3:0] | out | lane clocks, CML |
| iref | in | 50 uA bias current |
| band[1:0], pd_en, pd_hold, preset_up, preset_dn | in | from the controller, 1.2 V CMOS; band Gray-coded (00, 01, 11, 10 for bands 0 to 3) |
| pi_even, pi_odd[3:0], pi_weight[15:0] of each lane | in | from the controller, 1.2 V CMOS: the lane's one-hot selects and thermometer weights, one step of the lane code a `clk_ctrl` cycle (`doc/controller.rst`, lane lines) |
| cmp_hi, cmp_lo, order_ok, clock_lost, clk_ctrl | out | to the controller, 1.2 V CMOS |
| vcml, vdd, vss | supply | 2.5 V CML, 1.2 V core, ground |

## Benches

The whole-core benches are Python scripts that write ngspice decks around `dll_core` (every block but the four
interpolator cores) or `dll_top`. ngspice finds no operating point of the whole core in one step, so each bench first
solves the core without detector and pump, then the detector and the pump on their own, and gives the three results
to the full deck as initial conditions.

| bench | prints |
|---|---|
| line | `f_min_ghz`, `f_max_ghz`, `overlap_min_pct`, `beta` of every band, `lag_ps` |
| loop | `first_error_ps`, `held_cycles`, `static_phase_error_ps`, the eight gaps, `spacing_error_ps`, and `power_mw` at 2.0 GHz |
| hop | `phase_error_ps` and `glitches` for a hop up and a hop down, `null_error_ps` over the hop-up run's stretch before its logic is armed, and `model_difference_pct`, the largest difference of the model's phase through each hop from the transistors' |
| start | `preset_error_mv`, the distance of `vctrl` from V_lo when `pd_en` rises after both preset strobes and `pd_hold` for one `clk_ctrl` period from V_hi, then `first_move_mv` and `first_move_ratio`, the first pump step against one early pulse at the line's delay just before `pd_en` |
| pump | source and sink current over the window and their mismatch, and `c_vctrl_pf`, the capacitance of the idle pump on `vctrl` at 20 MHz |
| pd_pump | net charge per cycle against phase error (5 to 40 ps late and early) at three control voltages, `offset_ps` and `wrong_sign`, and `startup_failures`, the first pulse pairs after `pd_en` that pair the wrong edges (feedback at band 0's minimum delay, 40 ps early, 2 and 40 ps late, four phases of `pd_en`) |
| monitor | `clock_lost` delay after the clock stops with `ck_p` = `ck_n` and at a level, and trips with the clock running |
| pi_input | `cin_spread_ff`, the interpolator input load over the lane codes |
| line_alone | `delay_short_ps`, tap 0 to tap 4 of the extracted line in the core's own deck at band 0, x = 0 and 2.0 GHz, the worse of rising and falling (`signoff/delay_line.toml`) |
| pi | `dnl_lsb` and `inl_lsb` over a full turn at 1.5 and 2.0 GHz, four lanes walking a quarter turn each, one code every three cycles |
| pi_step | `excursion_lsb`, `settle_cycles` and `swing_pct`, the worst of steps of one code up and down at the eight octant boundaries and two inside an octant, with the clock running |
| model | the loop model on this corner's block figures: `bw_min_mhz`, `bw_max_mhz`, `phase_margin_deg`, `lock_time_us`, the drift figures and `cold_start_us` (`doc/model.rst`) |
| logic | `failures`, `cases` and `reset_unknowns` of the controller closed around the model in cocotb, no corners |
| line_spacing | `error_ps`, the worst deviation of the eight buffered phases from k T/8 in one mismatch sample of the locked line (extracted line, receiver, phase buffers and their real loads, `vctrl` searched inside the run), with the eight gaps, at 1.5 and 2.0 GHz |
| jitter | `rj_fs` of each phase, an estimate from simulated impulse sensitivities and device noise (`.noise`) integrated over the band the loop does not track, with each source's share (`doc/jitter.rst`) |
| flow | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` and `route_violations` from the flow's own reports, and the gate-level netlist's logic cases and reset test in Icarus |

The loop bench also measures the model's block figures for its own band and clock, runs the model from the
transistor run's band, `vctrl` and first error, and prints `step_agreement_pct`. The model bench measures the
line on `benches/line_block.sp`, the core without detector, pump and divider chain, since its runs hold `vctrl`.

Each line point is measured from its own operating point, at least two cycles after its clock starts, and fails
if it still drifts. `python3 benches/line.py --check-order` runs the sweep again as one staircase, forward and
reversed, and fails if either differs from the point sweep by more than 1 ps. Every loop run starts at least
40 ps off lock and fails if its first measured error is smaller.

Every bench fails on a failed simulation, an unreadable waveform or a rating excess of the kit models in the
transient (`.option warn=1`, `.param SWSOA=1`), and prints the CPU time of every simulation.
