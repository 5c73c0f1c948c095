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

The figures below come from the clean-clone CI run of commit 6b4ce8d (`make check` with an empty HOME): the
extracted delay line and the other blocks' schematics, simulated in ngspice 45 with the kit's models, junction
areas and estimated wire loads, and the model and controller rows from their own benches. Each figure is judged
against the specification's limit or a row of the project's own. The datasheet's results table
(`doc/datasheet.rst`, Results) gives every row at every corner and clock from the same run.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| lowest locking frequency | 1.058 GHz | 0.856 GHz | 1.347 GHz | at most 1.5 GHz | line |
| highest locking frequency | 3.023 GHz | 2.308 GHz | 3.971 GHz | at least 2.0 GHz | line |
| smallest band overlap | 13.8 % | 11.2 % | 14.5 % | at least 10 % | line |
| beta of bands 0 to 3 | 0.238 to 0.262 | 0.231 to 0.244 | 0.242 to 0.274 | 0.225 to 0.275 (own row) | line |
| delay lag behind a vctrl step | 569 ps | 936 ps | 431 ps | at most 1061 ps (own row) | line |
| delay of the drawn line alone, tap 0 to tap 4, band 0 at x = 0 | 178.8 ps | 224.4 ps | 140.5 ps | at most 250 ps | line_alone |
| phase spacing under mismatch, worst of 30 samples, 1.5 / 2.0 GHz | 31.7 / 26.4 ps (open) | | | at most 8 ps | line_spacing |
| first phase error of the loop run, 1.5 / 2.0 GHz | 47.6 / 48.4 ps | 48.1 / 47.3 ps | 44.3 / 48.1 ps | at least 40 ps (own row) | loop |
| held cycles, 1.5 / 2.0 GHz | 121 / 115 | 118 / 120 | 122 / 117 | at least 100 | loop |
| static phase error, 1.5 / 2.0 GHz | 1.03 / 0.24 ps | 0.35 / 1.48 ps | 1.48 / 0.59 ps | at most 15 ps | loop |
| spacing error of the eight phases without mismatch, 1.5 / 2.0 GHz | 1.98 / 0.70 ps | 1.41 / 0.57 ps | 2.02 / 1.47 ps | printed | loop |
| model against transistors, step response, 1.5 / 2.0 GHz | 5.9 / 2.9 % | 9.5 / 12.9 % | 8.0 / 5.0 % | at most 20 % | loop |
| model's settled error against the transistors', 1.5 / 2.0 GHz | 0.21 / 0.36 ps | 0.13 / 0.23 ps | 0.23 / 0.13 ps | at most 0.5 ps (own row) | loop |
| power at 2.0 GHz, both supplies, in lock | 132.3 mW | | | at most 160 mW at tt | loop |
| phase shift through a hop up / down | 14.4 / 10.4 ps | 13.3 / 17.0 ps | 18.8 / 16.2 ps | at most 30 ps | hop |
| phase shift through a null hop | 1.38 ps | 1.32 ps | 0.62 ps | at most 2 ps (own row) | hop |
| glitches through a hop up / down | 0 / 0 | 0 / 0 | 0 / 0 | none | hop |
| model against transistors through a hop up / down | 21.9 / 18.9 % (open) | 9.7 / 13.5 % | 25.1 / 23.9 % (open) | at most 20 % (own row) | hop |
| vctrl from V_lo when pd_en rises after a cold start, 1.5 / 2.0 GHz | 0.58 / 1.50 mV | 0.53 / 0.62 mV | 0.55 / 0.71 mV | at most 5 mV (own row) | start |
| first pump step after a cold start over one early pulse, 1.5 / 2.0 GHz | 1.098 / 1.148 | 1.086 / 1.227 | 1.164 / 1.193 | 0.75 to 1.25 (own row) | start |
| detector and pump offset at V_lo, mid-window, V_hi | 0.10 to 0.67 ps | 1.18 to 1.77 ps | 0.61 to 0.96 ps | at most 5 ps (own row) | pd_pump |
| errors with the wrong charge sign, wrong start-up pairs | 0, 0 | 0, 0 | 0, 0 | none (own rows) | pd_pump |
| pump source and sink current over the window | 175.7 to 178.4 uA | 171.7 to 176.6 uA | 178.1 to 180.5 uA | 157.5 to 192.5 uA (own rows) | pump |
| pump mismatch | 1.1 % | 2.7 % | 0.8 % | at most 5 % (own row) | pump |
| capacitance of the idle pump on vctrl | 0.876 pF | 0.962 to 0.967 pF | 0.794 pF | 0.75 to 1.05 pF (own row) | pump |
| clock_lost after the clock stops with ck_p = ck_n / at a level | 22.3 / 47.3 ns | 24.3 / 53.5 ns | 20.7 / 40.4 ns | at most 100 ns (own rows) | monitor |
| random jitter of the worst phase (stretch, an estimate) | 943 fs | 935 fs | 1101 fs | 300 fs, printed | jitter |
| interpolator DNL over a full turn, 1.5 / 2.0 GHz | 0.153 / 0.121 LSB | 0.129 / 0.186 LSB | 0.257 / 0.153 LSB | at most 0.5 LSB | pi |
| largest excursion after a step of one code, 1.5 / 2.0 GHz | 1.09 / 1.47 LSB | 1.37 / 1.65 LSB | 1.08 / 1.12 LSB | at most 2 LSB (own row) | pi_step |
| interpolator input load spread over the lane codes | 0.022 fF | 0.010 fF | 0.029 fF | at most 0.5 fF (own row) | pi_input |
| loop bandwidth over the lock points, lowest / highest | 18.0 / 19.9 MHz | 18.0 / 20.2 MHz | 16.5 / 18.2 MHz | 10 to 40 MHz | model |
| lock from preset codes, longest | 0.34 us | 0.34 us | 0.36 us | at most 2 us | model |
| largest phase error through -40 to 125 C in 100 us and back | 5.2 ps | 14.6 ps | 12.5 ps | at most 30 ps | model |
| controller cases failed / run, outputs unknown after reset | 0 / 20, 0 | | | none, at least 8, none | logic |
| setup / hold slack of the routed controller, slow and fast libraries | | 0.654 / 0.167 ns | 2.629 / 0.087 ns | at least 0 | flow |
| route violations, gate-level cases failed / run, unknowns after reset | 0, 0 / 20, 0 | | | none | flow |

The pump, monitor and interpolator decks simulate schematics alone, and the flow rows come from the kit's
OpenROAD flow with its slow and fast libraries and a 5 % derate (`doc/controller.rst`, Layout flow). The jitter
figures are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise
analysis (`doc/jitter.rst`).

Two rows are open. The phase spacing under mismatch misses 8 ps because the kit draws npn13G2 mismatch per
device instance whatever its size, and the duty skew of the line's pairs and loads and of the phase buffers adds
up along the line; three attempts and what 8 ps would take are in `doc/design_notes.rst` (phase spacing). The
model's agreement with the transistors through a hop misses 20 % at tt and fast after three attempts, because
the band step and the preset race in the first 2.5 ns after the strobe (design notes, hop against the model with
the two paths joined). Both stand in `signoff/pending` with their figures, beside the project's own open checks.

The CI run of commit 6b4ce8d ended `SIGNOFF OPEN` for `signoff/dll.toml` (every failing row held in
`signoff/pending`, every planted fault caught) and `SIGNOFF PASS` for `signoff/delay_line.toml` (DRC, LVS and
`line_alone` on the extracted line). It took 201.4 core-minutes and 27.8 minutes of wall time on 8 cores, within
the 220 core-minutes and 45 minutes that CI must keep to. By bench: loop 59.5 core-minutes (budget 80), hop 30.9
(22), line_spacing 23.4 (20), the interpolator benches 23.3 (22), model 14.7 (12), jitter 9.9 (10), detector and
pump 7.5 (10), flow 7.4 (10), line 6.8 (10), start 5.5 (5), monitor deck 4.0 (5), drawn line 1.2 (5). The five
benches over their own budgets are held in `signoff/pending` as `project:ci-budget`, with their causes.
The later clean-clone CI runs, with the line's cascode bias, took 232.0 core-minutes (commit fa75aac) and
390.3 (commit e5ec364, on a host where nearly every bench took 1.7 to 2.0 times the CPU time), over the 220; `project:ci-budget`
gives them by bench.

The same blocks at the crossings of the corners (slow and cold, fast and hot at low supply, slow transistors
with fast passives and the reverse) are in `doc/crossings.rst`.

![One lane's phase through a step from code 16 to 15 at tt and 2.0 GHz, on the binary-weighted lane and on the even and odd selectors (schematic, tools/plot_pi_step.py)](doc/images/pi_step.png)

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
form a row under the stages with the mirror's diode in the middle and the cascode bias below it, the replica
stands beside the dummy stage, and the swing resistors with their current sink and the replica amplifier lie to
the right. `signoff/delay_line.toml` judges the drawn line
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
| loop | `first_error_ps`, `held_cycles`, `static_phase_error_ps`, the eight gaps, `spacing_error_ps`, `step_agreement_pct` and `offset_difference_ps` against the model, and `power_mw` at 2.0 GHz |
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
