Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through
it and reported only faults they could show. The table keeps each failing case, its severity, the fix taken into
the design, and the test or run that covers it. A test that waits for a part not built yet names that part, and the
part stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The loop sign was inverted, so a slow line ran to the top band. From minimum delay a detector that pairs
       the first reference edge with the first feedback edge reports a large late error and parks in band 0.
       A detector stopped at a hop can re-pair and slip.
     - serious
     - One sign (``late`` sinks from ``vctrl``). A start-up mask releases both flip-flops together (on the
       reference since the review of the first loop, R3.3). ``pd_hold`` gates only the pump switches.
     - ``pd_pump`` bench (feedback 5 to 40 ps late and early, every corner, rows ``detector_pump_sign`` and
       ``detector_pump_offset``). ``start`` bench (cold start from band 0 at x = 0, ``vctrl`` must rise).
       ``hop`` bench (no glitch). ``tests/test_model.py`` starts the model 20 ps late and early at 1.5 and
       2.0 GHz and checks that the error shrinks by 1 - G each cycle, G from the measured gain.
   * - DR2
     - A 0.35 V window left no compliance for a cascoded pump at 1.14 V, and a 20 % current loss near
       V_hi gave 15 ps of static error on its own.
     - serious
     - Window 0.50 to 0.70 V, ratiometric on ``vdd``, 175 uA into 1.0 pF.
     - ``pump`` bench, a DC sweep from V_lo - 50 mV to V_hi + 50 mV at every corner. Loop runs near
       x = 0.05 and 0.95 at the slow corner wait for the corner loop runs.
   * - DR3
     - Lock required ``vctrl`` inside the window, so every drift hop dropped lock.
     - serious
     - A hop in lock keeps lock.
     - ``logic`` bench, cases ``drift_ramp`` (a ramp with a hop up and a hop down, lock high and ``lol`` low
       throughout) and ``order_ok_drop`` (``lol`` set).
   * - DR4
     - The buffer that feeds the detector reference carried 40 to 130 fF more than the feedback buffer, so
       the line locked long.
     - serious
     - Every buffer b0 to b4 drives four interpolator input stages (dummies on b4), one detector input (a
       dummy stage on b1 and b3) and the same wire estimate. Every tap carries one stage input and one buffer
       input (R3.2).
     - ``loop`` bench prints all eight gaps. In the schematic the detector inputs and the phase outputs are
       the same nets, so the two static errors agree by construction until the layout separates them.
   * - DR5
     - The controller was closed at 10 ns against an 8 ns clock, and the register port had no clock of its
       own.
     - serious
     - Flow at 7.0 ns with 0.5 ns uncertainty, a ``reg_clk`` port with a request toggle.
     - ``logic`` bench, cases ``unrelated_clocks`` (writes at swept phase, every applied code the old or the
       new one) and ``reset_release_phases`` (reset released at swept phases, ``pd_en`` always reached). The
       flow rows wait for the flow script.
   * - DR6
     - beta followed an absolute resistor, so a gap opened between bands at the slow corner.
     - serious
     - Band unit current V_ref/R_u from the ladder with R_u matched to R_g, so beta is a ratio.
     - ``line`` bench prints beta and the overlap at every corner. ``logic`` bench, case ``cal_fail_band_gap``
       (the model's bands 15 % narrower, ``cal_fail`` within a bounded number of cycles), and the model test
       ``test_gap_between_bands_ends_in_cal_fail``.
   * - DR7
     - A stopped forwarded clock stopped the controller with lock high.
     - serious
     - ``clk_monitor`` clears lock asynchronously, ``lol`` lives in the ``reg_clk`` domain.
     - ``monitor`` bench at every corner, rows ``stopped_clock_trip`` and ``running_clock_trips``. ``logic``
       bench, cases ``clock_gap_odd_writes`` and ``clock_gap_even_writes`` (lock falls, ``lol`` readable
       without ``clk_ctrl``, relock by a cold start).
   * - DR8
     - The loop deck with complete interpolators needed 43 to 87 minutes a corner.
     - serious
     - The settling deck keeps only the interpolator input stages, and a short in-lock deck adds the
       interpolators.
     - Every bench prints the CPU time of each simulation, and CI prints the longest simulations and every
       bench run's total. In the first full run the longest simulation took 18 min and the longest loop bench
       run about 42 min of CPU. In the CI run of commit cbb1461 the longest simulation took 7.1 min, the longest
       loop bench run 11.4 min and the longest bench run (hop, fast) 20.1 min of CPU, and the whole
       ``make check`` 182.6 core-minutes and 30.3 minutes of wall time on 8 cores.
   * - DR9
     - A slow replica loop between tail current and delay broke the model agreement.
     - moderate
     - Replica loops at 150 MHz or more at the slow corner.
     - ``line`` bench prints the lag behind a ``vctrl`` step at every corner, row ``line_lag``: 936, 569 and
       431 ps at slow, tt and fast against 1061 ps (line bench of commit cb1072c, extracted line; R5.2).
   * - DR10
     - The plan quoted wrong device ratings, and an hv cascode would exceed its drain-to-bulk rating.
     - moderate
     - The kit model's ratings, and npn13G2 or lv cascodes across domains.
     - Every bench runs with the rating check on and fails on any ``has exceeded`` line. A unit test plants
       an over-rated transistor and expects the failure.

Second review
-------------

A second reading of the plan raised five more cases. Each was worked through the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - With the forwarded clock idle and ``ck_p`` = ``ck_n``, the CML dividers can self-oscillate, so a
       monitor that sees only the divided clock never trips.
     - serious
     - ``clk_monitor`` also watches the amplitude of the buffered received clock and asserts
       ``clock_lost`` when it collapses.
     - ``monitor`` bench, with the clock held at ``ck_p`` = ``ck_n``, row ``squelch_trip`` at every corner.
   * - R2.2
     - A short clock loss resets the configuration registers with the clock domain and replays the last
       register write.
     - serious
     - Only ``rst_n`` resets configuration registers and the request receiver. ``clock_lost`` resets the
       start-up and tracking state alone.
     - ``logic`` bench, cases ``clock_gap_odd_writes`` and ``clock_gap_even_writes``: codes and registers
       unchanged through a 100 ns gap, no write replayed.
   * - R2.3
     - Writes close together, or written before the forwarded clock starts, are lost by a single holding
       register.
     - serious
     - Every configuration register is held in the ``reg_clk`` domain and passed on with a request and
       acknowledge, resent while a value is pending.
     - ``logic`` bench, cases ``successive_writes`` and ``writes_without_clock``: every write applied once.
   * - R2.4
     - A loss shorter than a ``reg_clk`` period can be missed by ``lol``.
     - serious
     - Every loss event sets a sticky flag asynchronously, held until the ``reg_clk`` domain has taken it.
     - ``logic`` bench, case ``short_loss_pulse``: a loss shorter than a 25 MHz ``reg_clk`` period sets
       ``lol``, readable afterwards.
   * - R2.5
     - A selected interpolator pair conducts and an unselected one is off, so the phase buffers' loads
       depend on the lane codes.
     - serious
     - An always-conducting input stage (``pi_input``) sits between each phase and the selectors, and b4
       carries the same stages.
     - ``pi_input`` bench, the input capacitance over the lane codes at every corner, row ``pi_input_load``.
       The spacing bench's ``--lanes`` run (``make line_spacing_extras``, commit 3224517): four lanes on code
       0 moved seed 1's deviations by at most 0.43 ps at 2.0 GHz and 0.011 ps at 1.5 GHz.

Review of the first loop
------------------------

The first closed loop was read as a whole (netlists, benches, measurement code and the waveforms of one full
sign-off run). Each finding below names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The line sweep measured each (band, x) point 2.5 ns after its step, against a lag of 1.66 ns (tt) and
       2.33 ns (slow), so it read unsettled delays and showed gaps between the bands at the slow corner.
     - serious
     - Every point is measured from its own operating point, with the bench clock started at its crossing so
       that no pair starts hot on one side, and each measuring window must not drift between its halves. The
       loop and hop benches take their start points from such points.
     - Unit tests ``test_unsettled_line_is_caught`` (a synthetic line with a 2.5 ns lag) and
       ``test_line_five_lags_after_its_step_is_settled``. ``python3 benches/line.py --check-order`` runs the
       sweep again as one staircase, forward and reversed, with each step held five lags, and fails if either
       differs from the point sweep by more than 1 ps. Run at tt, it fails: held five lags it stopped on a
       slow tail after a band step, and held 12 ns the forward order agreed within 0.55 ps while the reverse
       one still drifted 0.88 ps on its last step (design notes, slow tail after a band step).
   * - R3.2
     - Tap 0 was driven by the receiver and tap 4 carried no next stage, so the end taps had other edge rates
       and loads than the inner ones.
     - serious
     - ``delay_line`` holds a line-identical stage that drives tap 0 and a dummy fifth stage on tap 4, both
       tailed from the line's own mirror. The divider buffer moved to the receiver output, so every tap
       carries one next-stage input and one phase buffer.
     - ``loop`` bench, the eight gaps and the static error at 1.5 and 2.0 GHz at every corner, before and after
       (design notes, uneven end taps). The static error fell from 5.8 to 20.0 ps to 0.03 to 4.6 ps.
   * - R3.3
     - The start-up mask armed on the feedback and released the reference a period late, so the first pump
       step after ``pd_en`` was several times one early pulse.
     - serious
     - The mask is clocked by the reference. It swallows the first rising reference edge after ``pd_en`` and
       releases both flip-flops together on the next falling one.
     - ``start`` bench, row ``cold_start_step``: the first step over I_cp (T/2 - D_min) / C_int within 0.75 to
       1.25, at every corner and at 1.5 and 2.0 GHz: 0.88 to 1.13 since the integrator was sized for 1.0 pF on
       vctrl (design notes, first pump step short at the slow corner).
   * - R3.4
     - The hop bench fired its strobes about one loop time constant after ``pd_en``, so it measured its own
       pull-in.
     - serious
     - Each hop run starts at the lock point just past the threshold and settles there, and kit flip-flops on
       ``clk_ctrl`` fire the band step, preset and pump hold from ``cmp_hi`` or ``cmp_lo``. The null hop is the
       hop-up run's own stretch before its logic is armed, as long as a hop's judged time.
     - ``hop`` bench, row ``hop_null`` (under 2 ps at every corner, 0.6 to 0.8 ps measured) ahead of the hop
       rows. ``hop_phase_error`` stays open (design notes, hop phase step).
   * - R3.5
     - The interpolator bench printed no figure at a frequency whose edge check failed, and did not check that
       the tuned chain reached half a period.
     - moderate
     - The interpolator bench fails on a missing lane edge at either frequency, on a chain more than 0.5 ps
       from T/2 and on code steps that add up to more than half an LSB from a period.
     - ``tests/test_pi.py``, with missing edges, a short turn, a non-number and an open turn.
   * - R3.6
     - The loop moved ``vctrl`` 1.4 times faster per picosecond of error than the design pump current gives.
     - moderate
     - The net charge per cycle against phase error is measured by a detector and pump bench at each corner,
       for the model to take its gain and offset from.
     - ``pd_pump`` bench at every corner, rows ``detector_pump_sign`` and ``detector_pump_offset``. It prints the
       net charge per cycle at errors of 5 to 40 ps, late and early, at V_lo, mid-window and V_hi (gain 184 to
       189 uA, offset 0.15 to 2.6 ps). The model and loop benches take the gain and zero-error charge from the
       same runs at their own corner, and the loop bench's ``step_agreement_pct`` (row ``model_agreement``)
       compares the model with every transistor run.
   * - R3.7
     - The loop runs started 6.6 and 13.1 ps from lock, inside the 15 ps that counts as held.
     - serious
     - The loop bench picks a band and a preset ``vctrl`` for a first error near 48 ps, late at 1.5 GHz and
       early at 2.0 GHz.
     - ``loop`` bench fails when the first cycle's error is under 40 ps, row ``loop_start_error``.

Review of the controller, the model and the corners
---------------------------------------------------

The controller RTL, the model, the logic bench and the circuits changed since the first-loop review were read
against each other, with short decks at tt. Each finding below names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The cold start raised both preset strobes, which the controller and the model read as V_lo, but
       ``vc_window`` chose its tap from ``preset_dn`` alone and went to V_dn (x = 0.883). No bench drove the
       strobes.
     - serious
     - ``vc_window`` decodes three taps in kit cells, each through its own switch: V_lo on both strobes, V_dn on
       ``preset_dn`` alone, V_up otherwise. The preset buffer was made faster so that V_lo is reached in one
       ``clk_ctrl`` period at every corner.
     - ``start`` bench: the strobes for one ``clk_ctrl`` period from V_hi, then ``pd_en``, row
       ``cold_start_preset`` (within 5 mV of V_lo when ``pd_en`` rises, every corner and both clocks), and the
       rows ``cold_start_direction`` and ``cold_start_step`` on that path. ``benches/tb_vc_window.sp`` checks the
       three taps.
   * - R4.2
     - The model put one lag on both hop paths and measured the preset on a 30 mV step, so its hop up at tt moved
       the phases by -6.1 ps where the transistors moved them by 23.85 ps.
     - serious
     - The model has a band path (the band step wave of the line with ``vctrl`` held) and a ``vctrl`` path (the
       preset wave on the hop's own steps, then the line's measured step responses to a rising and a falling
       ``vctrl``, with their dead time and overshoot), and interpolates the pump between x = 0, 0.5 and 1.
     - ``hop`` bench: the model from its own lock point and strobe cycle, row ``hop_agreement`` (at most 20 % at
       every corner, up and down). ``tests/test_model_hop.py`` checks each path on known waves.
   * - R4.3
     - An interpolator code step across an octant boundary throws the lane clock by about half a unit interval.
     - serious
     - Even and odd buses on 4:1 selectors with 16 thermometer units, the fine code reflected in every other
       octant. The controller slews a written code one step a clk_ctrl cycle and moves a select only on an idle
       bus, in a cycle before its weight. Half-size devices cancel the weight lines' gate charge.
     - ``pi_step`` bench, rows ``pi_step_excursion``, ``pi_step_settle`` and ``pi_step_swing`` at every corner
       and both clocks; logic bench cases ``lane_code_sweep`` and ``lane_code_jump`` with a per-cycle check of
       every lane line.
   * - R4.4
     - Lock reads high through a frequency step, because lock is judged from the window and the phase order only.
     - moderate
     - Left until the specification is built: a lock indicator from the detector's pulse width.
     - None yet.
   * - R4.5
     - Smaller seams: the model copied one pump level to both window ends; the band bus was binary, so two bits
       moved on the hops 1 to 2 and 3 to 0; ``cmp_hi`` and ``cmp_lo`` reached the decision flops unregistered;
       the hop bench fired on the first ``cmp_hi`` edge; the detector's start-up check ran outside CI with a
       150 ps minimum delay; the model's page described another lag step and temperature point than the code;
       the temperature ramp moves only the line.
     - moderate
     - Three pump levels interpolated; the band bus is Gray-coded in the RTL, ``tail_bias``'s decoder and every
       bench; the comparators are captured in ``dll_ctrl`` before use; the hop bench's logic captures and keeps
       the flag and fires on the second edge; the start-up pairs run in the ``pd_pump`` bench with band 0's
       minimum delay measured at each corner; ``doc/model.rst`` follows the code. The pump deck prints how far the pump
       current and the idle pump's leakage move from -40 to 125 C, which the temperature ramp does not carry. The
       ladder is a resistor ratio of vdd, so its taps do not move with temperature.
     - Logic bench port rule (a hop moves one bit of the bus), ``make lint``, row ``detector_start_pairs``,
       ``tests/test_model_hop.py`` (band bus), stretch rows ``pump_temperature`` and ``pump_leakage_hot``.
   * - R4.6
     - The model's lock, cold-start and drift rows ran a Python copy of the controller's rules.
     - moderate
     - The model bench runs those runs on ``dll_ctrl`` in Icarus through cocotb, closed around the model as the
       logic bench closes it, and the copy is gone.
     - ``tests/test_rtl_loop.py``: a copy of the RTL with a longer hop wait moves ``cold_start_us``, and the
       hop-without-hold slip fails the model runs on the port rule.

Review of the drawn line and the interpolator
---------------------------------------------

The drawn line with its extraction, the redesigned interpolator, the hop path and the model's hop were read again,
with DC points and line transients at tt, slow, slow_cold and fast_wcs. No serious fault was found. R5.5 came from
the loop bench's per-cycle error records of a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The crossings page gave the DNL of the binary lane that the even and odd selectors replaced. At
       slow_cold, code 0, the unit drains sat about 50 mV above their knee, and at fast_wcs an idle selector saw
       Vce 1.44 V statically, where no step bench had run.
     - moderate
     - ``pi`` and ``pi_step`` run at the four crossings with the rating check on, and the page gives their
       figures from that run.
     - Crossings run of commit 8793352 (``tools/crossings.py``): every interpolator row met, DNL 0.205 LSB at
       most, no rating line. ``benches/pi_margins.py`` gives the unit drain at slow_cold 41.5 mV above its
       saturation voltage and the idle selector's Vce at fast_wcs 1.429 V.
   * - R5.2
     - Half of the line's lag at slow came after the V-to-I amplifier (mirror gate 1091 ps, itail 1385 ps,
       replica gate 1633 ps), and the regulated node p held a slow pole-zero pair (3636 ps).
     - moderate
     - The amplifier's tail is biased from iref, its sinks shrunk, the output mirror's units shortened from
       0.3 to 0.18 um, and the band groups turn on through 6 kohm. The pair at p cancels at every corner.
     - Row ``line_lag`` at every corner: 936, 569 and 431 ps at slow, tt and fast against 1061 ps (line bench
       of commit cb1072c, extracted line). ``benches/line_nodes.py`` gives the node-by-node figures, which
       the design notes keep (Line lag).
   * - R5.3
     - The model filtered the band wave and the ``vctrl`` response apart and multiplied the two lagged waves,
       while in the circuit the two moves join at the output mirror and the cross term is filtered once.
     - moderate
     - The model joins the band share and the V-to-I share in the tail current and takes the lag after the
       join once, fitted to the band steps of a staircase that reads the tail current. The guess of a bowed
       1/D was measured (``benches/line_curve.py``): at fast 1/D lies within 0.17 ps of its chord over the
       band, so it is not the cause.
     - Row ``hop_agreement`` at every corner, up and down: open after its third attempt, 21.9 and 18.9 % at
       tt and 25.1 and 23.9 % at fast (clean-clone CI run of commit 6b4ce8d, extracted line). The lag after the join
       reaches 63 % in 16 to 30 ps, so the join moved the model by 0.12 to 0.29 ps, and the open error lies
       1.4 to 2.5 ns after the strobe, where the band step and the preset race (design notes, hop against
       the model with the two paths joined).
   * - R5.4
     - The hop bench's model takes the pump's mid-window level while the hops sit at the window ends, about
       0.2 ps of offset on a hop at tt.
     - minor
     - None needed. A hop's shift does not depend on the static offset, as the bench's comment says.
     - None.
   * - R5.5
     - The model settled up to 1.56 ps away from the transistors in the loop bench's own runs (tt, 2.0 GHz),
       which the step agreement row cannot see.
     - moderate
     - The model takes the detector and pump on the line's own buffered taps (``benches/pd_edges.py``), and
       the loop bench plays the loop's own errors and ``vctrl`` to that pump ahead of the model's charge
       table, since the pump's servos carry the loop's start point for about 1 us.
     - Row ``model_offset`` of the loop bench at every corner and both clocks (0.5 ps): 0.13 to 0.36 ps in
       the clean-clone CI run of commit 6b4ce8d (extracted line).
   * - R5.6
     - Band 3 missed 1.5 GHz at fast and hot with vdd high: a saturated diode cascode fed the tails.
     - serious
     - Cascode bases one Vbe over the tail gate, swing from the unit current.
     - Line bench at the crossings (Crossings).
   * - R5.7
     - An early ``rst_n`` started the loop on an unsettled pump, which kept its phase error while lock was declared.
     - moderate
     - ``rst_n`` held low 12 us after power-up (datasheet).
     - Power-up run of the pump, window and bias.
   * - R5.8
     - The datasheet left out that the loop cannot start at slow transistors, 125 C, vdd 1.14 V, vcml 2.625 V
       (no ``clk_ctrl``).
     - serious
     - A Rows not met row and an Operating conditions sentence.
     - Crossings run (Crossings).
