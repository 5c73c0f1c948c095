# wanderproof-lane-dll

wanderproof-lane-dll is the eight-phase receive clock of a four-lane quarter-rate receiver on IHP SG13G2. It takes a
forwarded clock of 1.5 to 2.0 GHz (6 to 8 Gb/s) and sets four differential npn13G2 CML delay stages to half a clock
period, which gives eight phases 45 degrees apart (62.5 ps at 2.0 GHz). Each lane has a 4-bit phase interpolator that
steers tail current between two adjacent phases. The line's tail current comes in four geometric bands, and a band
hop presets the control voltage so that the tail current, and every phase, stays where it was.

```
 ck_p/n -> clk_rx -> tap0 -> [stage1] -> tap1 -> [stage2] -> tap2 -> [stage3] -> tap3 -> [stage4] -> tap4
                      |        delay_line, tail current I_band(band) * (1 - beta * x(vctrl))           |
   phase_buf b0..b3 on tap0..tap3 -> ph0..ph3 -> pi_input x4 -> pi x4 -> lane_ck[3:0]   phase_buf b4 on tap4
   b0 (ref) ------------------------> pd <------------------------------------------ b4 (fb, inverted)
                                       | late/early           order_ok (b2 sampled on b0 falling)
                                  charge_pump -> vctrl (1 pF) <- vc_window (ladder, comparators, preset)
                                                   |                    | cmp_hi, cmp_lo
                                               tail_bias <- band[1:0] -- controller <- clk_ctrl
   tap0 -> bd -> div2_cml x3 -> cml2cmos -> div2_cmos -> clk_ctrl (f/16) ; clk_monitor -> clock_lost
```

## Results

Every figure below comes from the schematic (no layout has been drawn yet), simulated in ngspice 45 with the kit's
models, junction areas and estimated wire loads. The run that made each one is named beside it.

The first table is from `make check` on commit bbf4526 (the sign-off run, `build/signoff/dll/report.json`),
the second from single bench runs on commit cf69e45, after the fixes that the first run called for
(`python3 benches/NAME.py --corner tt`). All are schematic figures.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| lowest locking frequency (line) | 1.246 GHz | 1.145 GHz (note 1) | 1.456 GHz | at most 1.5 GHz |
| highest locking frequency (line) | 3.077 GHz | 2.419 GHz (note 1) | 3.993 GHz | at least 2.0 GHz |
| smallest band overlap (line) | 23.7 % | gaps between all bands (note 1) | 37 % | at least 10 % |
| beta of bands 0 to 3 (line, delay ratio) | 0.231 to 0.248 | about 0.16 (note 1) | up to 0.307 | 0.225 to 0.275 (own row) |
| delay lag behind a vctrl step (line) | 1.66 ns | | 1.09 ns | at most 1.06 ns (own row) |
| held cycles at 2.0 GHz (loop) | 168 | no band locks | 162 | at least 100 |
| static phase error at 2.0 GHz (loop) | 0.84 ps | | 2.35 ps | at most 15 ps |
| spacing error of the eight phases at 2.0 GHz (loop, no mismatch) | 2.43 ps | | 1.65 ps | |
| power at 2.0 GHz, both supplies (loop, in lock) | 143.1 mW | | 156.6 mW | at most 160 mW at tt |
| first pump step after a cold start (start) | +86.3 mV | | +25.1 mV | above 0.5 mV (own row) |
| pump source current over the window (pump) | 170.2 to 174.9 uA | 148.4 to 159.0 uA | 183.6 to 185.0 uA | 157.5 to 192.5 uA (own row) |
| pump sink current over the window (pump) | 174.8 to 176.4 uA | 169.4 to 172.9 uA | 177.7 to 178.6 uA | 157.5 to 192.5 uA (own row) |
| pump mismatch (pump) | 3.6 % | 15.2 % | 4.0 % | at most 5 % (own row) |
| interpolator DNL at 1.5 / 2.0 GHz (pi) | 0.133 / 0.106 LSB | 0.123 / 0.233 LSB | 0.218 LSB / not finished | at most 0.5 LSB |

| figure, typical corner, commit cf69e45 | value | limit |
|---|---|---|
| held cycles at 1.5 GHz (loop) | 147 | at least 100 |
| static phase error at 1.5 GHz (loop) | 6.83 ps | at most 15 ps |
| spacing error at 1.5 GHz (loop, no mismatch) | 4.60 ps | |
| power at 1.5 GHz (loop) | 142.3 mW | |
| phase shift through a hop up / down (hop, 1.900 / 1.972 GHz) | 22.0 / 24.8 ps | at most 30 ps |
| glitches through a hop up / down (hop) | 0 / 0 | none |

At the slow corner the hop bench gave 32.4 and 34.0 ps, at the fast corner 25.5 and 22.7 ps, with no glitch at
either, and the cold start's first pump step at the slow corner was
+82.4 mV, all on commit cf69e45.

Note 1: from `python3 benches/line.py --corner slow` on commit 92b54ac, after the first run's slow line sweep
had stopped on a segment too short for its clock. Band 0 spans 2.036 to 2.419 GHz, band 1 1.658 to 1.958 GHz,
band 2 1.382 to 1.616 GHz and band 3 1.145 to 1.335 GHz, so the slow corner leaves a gap between every pair of
bands.

In the first run the loop at 1.5 GHz and the hop bench stopped on a rating excess of the detector's hold stack
at `pd_en`, the slow line sweep ended on a segment too short for its clock, and the slow loop at 2.0 GHz found no
band, because the slow corner's bands barely meet. The design notes keep each of these with its fix.

Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints at the end of every run.

## Set-up

The project needs the tools of the IHP SG13G2 design machine: ngspice 45 with the kit's OSDI models under
`$PDK_ROOT` (default `/opt/pdk`), Python 3.11, and `signoff`, the sign-off command. Python packages are pinned in
`requirements.txt`.

| command | what it does |
|---|---|
| `make` | closes the loop on transistors at the typical corner, at 1.5 and 2.0 GHz, and prints the results table |
| `make check` | regenerates the sizing tables, runs the unit tests, then runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make line`, `make hop` | the line and hop benches at one corner (`CORNER=slow`, say) |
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
| delay_line | vcml | four CML stages with replica-biased PMOS loads, tails mirrored from `itail_in` |
| phase_buf | vcml | CML buffer, on every tap (b0 to b4), one for the divider (bd) and four balancing dummies |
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
| loop | `held_cycles`, `static_phase_error_ps`, `power_mw`, the eight gaps |
| hop | `phase_error_ps` and `glitches`, for a hop up and a hop down |
| start | `first_move_mv`, the first pump step after a cold start from band 0 |
| pump | source and sink current over the window and their mismatch |
| pi | `dnl_lsb` at 1.5 and 2.0 GHz |

Every bench fails on a failed simulation, an unreadable waveform or a rating excess of the kit models in the
transient (`.option warn=1`, `.param SWSOA=1`), and prints the CPU time of every simulation.
