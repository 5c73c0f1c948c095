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

## Results

Every figure below comes from the schematic (no layout has been drawn yet), simulated in ngspice 45 with the kit's
models, junction areas and estimated wire loads. Each one is from a single bench run,
`signoff sim signoff/dll.toml BENCH --corner CORNER`, on the commit named in the last column, and is judged
against the specification's limit or a row of the project's own.

| figure | tt | slow | fast | limit | bench, commit |
|---|---|---|---|---|---|
| lowest locking frequency | 1.123 GHz | 0.918 GHz | 1.414 GHz | at most 1.5 GHz | line, 91768fa (fast 712b16c) |
| highest locking frequency | 3.164 GHz | 2.450 GHz | 4.110 GHz | at least 2.0 GHz | line, 91768fa (fast 712b16c) |
| smallest band overlap | 14.6 % | 10.7 % | 15.7 % | at least 10 % | line, 91768fa (fast 712b16c) |
| beta of bands 0 to 3 | 0.237 to 0.262 | 0.230 to 0.246 | 0.242 to 0.273 | 0.225 to 0.275 (own row) | line, 91768fa (fast 712b16c) |
| delay lag behind a vctrl step | 762 ps | 1238 ps (open) | 559 ps | at most 1061 ps (own row) | line, 91768fa (fast 712b16c) |
| first phase error of the loop run, 1.5 / 2.0 GHz | +46.9 / -48.0 ps | +48.8 / -48.2 ps | +40.6 / -47.9 ps | at least 40 ps (own row) | loop, 7c9e2dd |
| held cycles, 1.5 / 2.0 GHz | 130 / 125 | 125 / 119 | 130 / 128 | at least 100 | loop, 7c9e2dd |
| static phase error, 1.5 / 2.0 GHz | 0.31 / 0.46 ps | 0.51 / 2.99 ps | 0.31 / 0.03 ps | at most 15 ps | loop, 7c9e2dd |
| spacing error of the eight phases, 1.5 / 2.0 GHz (no mismatch) | 0.64 / 0.53 ps | 0.80 / 1.54 ps | 0.74 / 0.49 ps | | loop, 7c9e2dd |
| power at 2.0 GHz, both supplies, in lock | 131.0 mW | 120.8 mW | 143.0 mW | at most 160 mW at tt | loop, 7c9e2dd |
| phase shift through a hop up / down | 28.2 / 42.6 ps (open) | 32.3 / 26.8 ps (open) | 21.6 / 50.2 ps (open) | at most 30 ps | hop, a5abb33 |
| phase shift through a null hop | 0.80 ps | 0.58 ps | 0.61 ps | at most 2 ps (own row) | hop, a5abb33 |
| glitches through a hop up / down | 0 / 0 | 0 / 0 | 0 / 0 | none | hop, a5abb33 |
| first pump step after a cold start over one early pulse, 1.5 / 2.0 GHz | 1.009 / 1.022 | 0.936 / 0.879 | 1.116 / 1.128 | 0.75 to 1.25 (own row) | start, 7c9e2dd |
| first pump step after a cold start, 1.5 / 2.0 GHz | +28.0 / +14.1 mV | +18.3 / +5.6 mV | +38.2 / +22.5 mV | above 0.5 mV (own row) | start, 7c9e2dd |
| pump source current over the window | 175.7 to 178.6 uA | 171.8 to 177.3 uA | 178.0 to 180.5 uA | 157.5 to 192.5 uA (own row) | pump, 2c2719c |
| pump sink current over the window | 177.5 uA | 176.2 to 176.3 uA | 179.0 uA | 157.5 to 192.5 uA (own row) | pump, 2c2719c |
| pump mismatch | 1.0 % | 2.5 % | 0.8 % | at most 5 % (own row) | pump, 2c2719c |
| detector and pump offset at V_lo, mid-window, V_hi | 0.83 to 1.02 ps | 1.18 to 2.58 ps | 0.15 to 0.24 ps | at most 5 ps (own row) | pd_pump, 2c2719c |
| detector and pump gain | 184 to 186 uA | 185 to 189 uA | 187 to 189 uA | | pd_pump, 2c2719c |
| errors with the wrong charge sign | 0 | 0 | 0 | none (own row) | pd_pump, 2c2719c |
| clock_lost after the clock stops with ck_p = ck_n / at a level | 22.2 / 47.3 ns | 24.3 / 53.5 ns | 20.7 / 40.8 ns | at most 100 ns (own rows) | monitor, db12bbe |
| clock_lost trips with the clock running | 0 | 0 | 0 | none (own row) | monitor, db12bbe |
| interpolator input load spread over the lane codes | 0.022 fF | 0.010 fF | 0.029 fF | at most 0.5 fF (own row) | pi_input, db12bbe |
| interpolator DNL at 1.5 / 2.0 GHz | 0.133 / 0.107 LSB | 0.124 / 0.234 LSB | 0.218 / 0.126 LSB | at most 0.5 LSB | pi, db12bbe |

The CI run of commit cbb1461 (`make check` on a clean clone with an empty HOME) met and left open the same rows,
with lock_typical, lock_corners, static_phase_error and power met, and took 182.6 core-minutes and 30.3 minutes
of wall time on 8 cores. Its figures differ little from the table. The largest difference is the slow corner's
band overlap, 12.4 % against 10.7 %, with the range 0.917 to 2.444 GHz, because the table's line runs came before
each point's lock clock was found from the slope of its last two clocks.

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
| `make line`, `make hop`, `make start` | one bench at one corner (`CORNER=slow`, say) |
| `make crossings` | the shortest bench of each block at the crossings of the corners, outside CI (`doc/crossings.rst`) |
| `make bringup` | the loop closed on the behavioural blocks of `spice/behavioural/` |
| `make tables` | the gm/ID, fT and CML delay tables in `tables/` |

`signoff` is the project's sign-off tool. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which is not a release.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each size beside the device. `spice/dll_top.sp` only
connects them and is included by the benches.

| block | supply | function |
|---|---|---|
| clk_rx | vcml | 100 ohm terminated CML receiver |
| delay_line | vcml | four CML stages, a like stage driving tap 0 and a dummy on tap 4, replica-biased loads, tails mirrored from `itail_in` |
| phase_buf | vcml | CML buffer, on every tap (b0 to b4) and on the receiver for the divider (bd) |
| pd | vcml, vdd | tri-state CML phase detector with start-up mask and phase-order sampler |
| charge_pump | vdd, vcml | current-steering pump driven from the CML detector through level shifters, 1 pF integrator |
| vc_window | vdd | ladder, clocked window comparators, vctrl preset driver |
| tail_bias | vdd | band DAC and V-to-I with a ratio-set beta, `nbias` for every fixed tail |
| div2_cml, cml2cmos, div2_cmos | vcml, vdd | divider chain to `clk_ctrl` at f/16 |
| clk_monitor | vdd, vcml | missing-edge timer and amplitude squelch, `clock_lost` |
| pi_input, pi | vcml, vdd | always-on interpolator input stage and the lane interpolator |

| port | direction | description |
|---|---|---|
| ck_p, ck_n | in | forwarded clock, CML, 100 ohm differential |
| ph_p/n[3:0] | out | eight phases, CML |
| lane_ck_p/n[3:0] | out | lane clocks, CML |
| iref | in | 50 uA bias current |
| band[1:0], pd_en, pd_hold, preset_up, preset_dn | in | from the controller, 1.2 V CMOS |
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
| hop | `phase_error_ps` and `glitches` for a hop up and a hop down, `null_error_ps` for the same run with no hop |
| start | `first_move_mv` and `first_move_ratio`, the first pump step after a cold start from band 0 against one early pulse |
| pump | source and sink current over the window and their mismatch |
| pd_pump | net charge per cycle against phase error (5 to 40 ps late and early) at three control voltages, `offset_ps` and `wrong_sign` |
| monitor | `clock_lost` delay after the clock stops with `ck_p` = `ck_n` and at a level, and trips with the clock running |
| pi_input | `cin_spread_ff`, the interpolator input load over the lane codes |
| pi | `dnl_lsb` at 1.5 and 2.0 GHz |

Each line point is measured from its own operating point, at least two cycles after its clock starts, and fails
if it still drifts. `python3 benches/line.py --check-order` runs the sweep again as one staircase, forward and
reversed, and fails if either differs from the point sweep by more than 1 ps. Every loop run starts at least
40 ps off lock and fails if its first measured error is smaller.

Every bench fails on a failed simulation, an unreadable waveform or a rating excess of the kit models in the
transient (`.option warn=1`, `.param SWSOA=1`), and prints the CPU time of every simulation.
