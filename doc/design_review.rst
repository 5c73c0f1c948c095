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
     - One sign (``late`` sinks from ``vctrl``). A start-up mask arms on the first feedback edge after
       ``pd_en``. ``pd_hold`` gates only the pump switches.
     - ``pd_pump`` bench (feedback 20 ps late and early, every corner). ``start`` bench (cold start from
       band 0 at x = 0, ``vctrl`` must rise). ``hop`` bench (no slip). The model test waits for the model.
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
     - Waits for the controller and its cocotb bench.
   * - DR4
     - The buffer that feeds the detector reference carried 40 to 130 fF more than the feedback buffer, so
       the line locked long.
     - serious
     - Every buffer b0 to b4 drives four interpolator input stages (dummies on b4), one detector input (a
       dummy stage on b1 and b3) and the same wire estimate. Every tap carries one stage input and two buffer
       inputs.
     - ``loop`` bench prints all eight gaps. In the schematic the detector inputs and the phase outputs are
       the same nets, so the two static errors agree by construction until the layout separates them.
   * - DR5
     - The controller was closed at 10 ns against an 8 ns clock, and the register port had no clock of its
       own.
     - serious
     - Flow at 7.0 ns with 0.5 ns uncertainty, a ``reg_clk`` port with a request toggle.
     - Waits for the controller and the flow script.
   * - DR6
     - beta followed an absolute resistor, so a gap opened between bands at the slow corner.
     - serious
     - Band unit current V_ref/R_u from the ladder with R_u matched to R_g, so beta is a ratio.
     - ``line`` bench prints beta and the overlap at every corner. The cocotb case with beta 15 % low waits
       for the controller.
   * - DR7
     - A stopped forwarded clock stopped the controller with lock high.
     - serious
     - ``clk_monitor`` clears lock asynchronously, ``lol`` lives in the ``reg_clk`` domain.
     - ``tb_clk_monitor`` deck. The cocotb case waits for the controller.
   * - DR8
     - The loop deck with complete interpolators needed 43 to 87 minutes a corner.
     - serious
     - The settling deck keeps only the interpolator input stages, and a short in-lock deck adds the
       interpolators.
     - Every bench prints the CPU time of each simulation, and CI prints the longest simulations and every
       bench run's total. In the first full run the longest simulation took 18 min and the longest loop bench
       run about 42 min of CPU, over the 30-minute aim, so that aim is open.
   * - DR9
     - A slow replica loop between tail current and delay broke the model agreement.
     - moderate
     - Replica loops at 150 MHz or more at the slow corner.
     - ``line`` bench prints the lag behind a ``vctrl`` step at every corner.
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
     - ``tb_clk_monitor`` deck, with the clock held at ``ck_p`` = ``ck_n``.
   * - R2.2
     - A short clock loss resets the configuration registers with the clock domain and replays the last
       register write.
     - serious
     - Only ``rst_n`` resets configuration registers and the request receiver. ``clock_lost`` resets the
       start-up and tracking state alone.
     - Waits for the controller. The rule and the bench case are on the controller page.
   * - R2.3
     - Writes close together, or written before the forwarded clock starts, are lost by a single holding
       register.
     - serious
     - Every configuration register is held in the ``reg_clk`` domain and passed on with a request and
       acknowledge, resent while a value is pending.
     - Waits for the controller. The rule and the bench cases are on the controller page.
   * - R2.4
     - A loss shorter than a ``reg_clk`` period can be missed by ``lol``.
     - serious
     - Every loss event sets a sticky flag asynchronously, held until the ``reg_clk`` domain has taken it.
     - Waits for the controller. The rule and the bench case are on the controller page.
   * - R2.5
     - A selected interpolator pair conducts and an unselected one is off, so the phase buffers' loads
       depend on the lane codes.
     - serious
     - An always-conducting input stage (``pi_input``) sits between each phase and the selectors, and b4
       carries the same stages.
     - ``pi_input`` bench compares its input capacitance with the downstream pair on and off. The loop and
       spacing benches with every lane on one phase pair wait for the spacing bench.
