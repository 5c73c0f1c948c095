Loop model
==========

The loop model (``dll/model.py``) is a sampled z-domain model that steps once per reference cycle. It takes
every parameter from block simulations at the corner it models, so you can use it for what the transistor
benches can't reach in CPU time: bandwidth over the whole band plan, lock from preset codes, the cold start
through the band search, and temperature ramps of 100 us. The controller in those runs is the RTL itself.

Equations
---------

Cycle ``n`` starts with the phase error of the detector's edge pair,

.. math::

   e[n] = D[n] - T/2,

where ``D[n]`` is the line delay that the edge sees and ``T`` the clock period. The tri-state detector asserts
``late`` for ``max(e, 0) + t_rst`` and ``early`` for ``max(-e, 0) + t_rst``, and the pump moves the charge

.. math::

   Q[n] = k \left( I_{src}(v)\, w_{early} - I_{snk}(v)\, w_{late} \right) + q_{inj}(v) - I_{leak}(v)\, T

into the integrator, so that ``v[n+1] = v[n] + Q[n] / C(v)``. Here ``k`` is the measured gain over the mean DC
pump current (real pulses have finite edges), and ``q_inj`` is the charge at zero error that the reset width,
the pump mismatch and the pump's own leakage do not explain (switch injection). Every pump and node figure is
measured at x = 0, 0.5 and 1 and taken linearly between them. While ``pd_hold`` is high, or ``pd_en`` low, only
the leakage moves ``v``.

The line's settled delay in band ``k`` has ``1/D`` linear in ``x``, because the tail current is, scales with
temperature about the corner's own temperature ``T_0``, and follows the clock period with the measured slope
``s`` about the clock ``T_k`` that the band was measured with:

.. math::

   D_s(k, x, \theta) = \frac{1 + a_1 (\theta - T_0) + a_2 (\theta - T_0)^2}
                            {1/D(k, 0) + x \left( 1/D(k, 1) - 1/D(k, 0) \right)} + s\,(T - T_k),
   \qquad x = \frac{v/v_{dd} - 0.5/1.2}{0.2/1.2}.

``v`` reaches the line through the V-to-I and the line's replica loops. Their response to a step of ``v`` is not a
single pole: 1/D moves little for about 0.3 ns, rises fast and overshoots by 7 to 12 % 2 to 3 ns after the step
before it settles. The model therefore keeps the changes of ``v`` over the last 20 cycles and gives the line the
drive

.. math::

   x_d[n] = x_{base} + \sum_j \Delta x[n - j]\, h_{\pm}(jT + T/4),

where ``h_+`` and ``h_-`` are the measured step responses of 1/D to a rising and a falling step of ``v`` (as a
share of their step), each change taking the response of its own direction. The quarter period is the time from a
pump pulse to the moment the next feedback edge is half way along the line.

A band hop moves the line on two paths, each with its own measured response:

- The band groups switch at the output mirror, after the V-to-I. ``1/D_s`` moves from the old band's value to the
  new one's as the measured band step wave ``w_D``, the share of 1/D's step by time after a band step with ``v``
  held, which already holds the line's own lag.
- The strobe moves ``v`` along the measured preset wave of its tap (``V_up``, ``V_dn`` or ``V_lo`` for a cold
  start), as the share of the way from where ``v`` stood to the tap by time after the strobe. Charge that the pump
  delivers while the strobe is high fades with the preset's own time constant. When the strobe ends, ``v`` takes the
  step that the preset switch gave on opening in the measured wave. The new ``v`` then reaches the line through
  ``h_+`` or ``h_-``.

The two paths join in the tail current, the band share ``w`` times the V-to-I share ``u``, and the line's lag after
the join, ``L``, acts once on that product. ``w_D`` and the drive ``x_d`` each carry ``L`` on their own, so the
product of the two carries it twice, and the model adds the difference:

.. math::

   \frac{1}{D_s} = (1 - w_D)\, R_{old}(x_d) + w_D\, R_{new}(x_d)
                  + (b_{new} - b_{old}) \left( L(w u) - L(w)\, L(u) \right),

where ``R_k(x)`` is band ``k``'s settled 1/D and ``b_k`` its slope against ``x``. ``w`` is the tail current's share
of the band step, ``u`` is ``v`` through the tail current's measured response to each change of ``v``, and
``L`` is applied on a 20 ps grid. The term vanishes once the band step has passed through ``L``. Nearly all of the
line's lag lies ahead of the join, so the measured ``L`` is short (63 % in 16 to 78 ps at tt, slow and fast, hop
and model benches on commit 4506856, extracted line), and the term moves a hop by 0.3 ps at most.

The comparators read ``v`` against the ladder's ``V_lo`` and ``V_hi`` once per controller cycle (16 reference
cycles), and ``order_ok`` is high while ``D`` modulo ``2T`` lies between 0 and ``T``. The lock, cold-start and ramp
runs close the controller RTL itself around the model: ``dll_ctrl`` runs in Icarus through cocotb, one controller
cycle a step, with the logic bench's loop and port checks (``benches/logic/closed_loop.py``), and
``dll/rtl_loop.py`` passes the corner's parameters and the runs to the simulation and reads a trace of each run
back.

Linearised about a lock point, one cycle of the loop is

.. math::

   L(z) = \frac{G\, z^{-1} \sum_j \Delta h_j z^{-j}}{1 - z^{-1}},\qquad G = \frac{g\, K_{dl}}{C},

with ``g`` the measured gain (charge per cycle per second of error), ``K_dl = dD/dv`` and ``Delta h_j`` the steps
of the rising response sampled once a cycle. The bandwidth is the -3 dB frequency of ``L/(1+L)``, and the phase
margin is read where ``|L| = 1``.

Parameters
----------

The model bench measures every parameter at its corner before it runs the model. The loop bench measures the
figures of its own band and clock, and the hop bench those of its two bands and clocks.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - ``D(k, 0)``, ``D(k, 1)``
     - the line block with ``vctrl`` held at each window end, each band, clocked near its own lock period and read
       after it has settled (``dll/line.py``)
   * - ``s``
     - band 1 at x = 0.5 clocked 5 % below and above its lock period, in one run
   * - ``a_1``, ``a_2``
     - band 1 at x = 1 at -40, 27 and 125 C with the corner's models and supplies
   * - ``h_+``, ``h_-``
     - the line block in band 1 at its clock after a step of ``vctrl`` from x = 0 to 1 and from x = 1 to 0
   * - band step waves
     - the line block after a band step from 1 to 2 at x = 1 and from 2 to 1 at x = 0, ``vctrl`` held, 12 ns
   * - tail current waves ``w``, ``u``
     - the drain currents of the band groups' cascodes in the same steps of the same run
   * - ``L``
     - fitted to the two band steps, read both at the tail current and at the line's 1/D: a step response with
       linear rises between knots from -0.4 to 4 ns (1/D is stamped half way along the line, so it may lead the
       tail current)
   * - preset waves
     - the window block and the tail bias, with the pump stood in for by its capacitance on ``vctrl``: ``preset_up``
       from x = 1.1, ``preset_dn`` from x = -0.1 and both from x = 1, each strobe as long as a ``clk_ctrl`` period
       at 1.5 GHz and read 1.5 ns past its end
   * - ``g``, ``Q(0)``, ``t_rst``
     - the detector and pump driven by the line's own b0, b4 and b2, one settled cycle of a held line point
       repeated and b4 moved late and early by 10 and 20 ps, at x = 0, 0.5 and 1. The loop bench holds the line at
       its lock point and clock, and plays the transistor run's own errors and ``vctrl`` to the detector and pump
       first, from the pump's operating point at the run's start, because the pump's servos settle over about
       1 us. The model and hop benches take band 1 mid-window from the period slope's run
       (5 % above its lock period). On the pump bench's ideal 30 ps edges through unloaded buffers the detector's
       offset and gain differ (see the design notes, loop model)
   * - ``I_src``, ``I_snk``
     - the pump with one side switched on, DC at x = 0, 0.5 and 1
   * - ``I_leak``, ``C``
     - the idle pump, the window block and the tail bias on ``vctrl``, DC and a 20 MHz AC reading, with ``vctrl``
       held through a choke, at x = 0, 0.5 and 1. The pump runs in a deck of its own, biased at the tail bias's
       ``nbias``
   * - ``V_lo``, ``V_up``, ``V_dn``, ``V_hi``
     - the window block's ladder at its operating point

Only the line's delay follows temperature in a ramp. The pump, the leakage and the ladder stay at the corner's own
temperature.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - what the model bench runs
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``phase_margin_deg``
     - every lock point of 11 clocks from 1.5 to 2.0 GHz, in every band whose window holds it
   * - ``lock_time_us``
     - a start in the band of each lock point at 1.5, 1.75 and 2.0 GHz, written to the band override register before
       the controller starts, from the cold-start preset (``V_lo``) that the controller then makes in that band,
       until lock rises with the error held within 15 ps from then on
   * - ``cold_start_us``
     - the controller's cold start after reset (band 0 at ``V_lo``) through the band search to lock, at the same
       clocks
   * - ``drift_error_ps``, ``drift_band_steps``, ``drift_lock_losses``
     - -40 to 125 C in 100 us and back, from a lock that the controller reaches by its own cold start at -40 C, at
       the middle of each range of clocks from 1.5 to 2.0 GHz at which the band that the search finds at -40 C can't
       hold the lock point up to 125 C (so each ramp must hop), or at 1.5 and 2.0 GHz where there is no such clock;
       the fewest hops in one ramp direction
   * - ``drift_offset_ps``
     - the largest mean phase error of a ramp, away from hops, where the pump delivers the net current that the
       drift needs
   * - ``drift_ripple_mv``
     - the largest peak-to-peak ``vctrl`` within a cycle during the ramps, away from hops: the leading pulse
       alone, the overlap's mismatch and the leakage over a period

In the loop bench the model starts from the transistor run's band, ``vctrl`` and first error, with the pump
switched on at the reference edge that the detector swallows after ``pd_en``. ``step_agreement_pct`` is the
largest difference of the two phase-error trajectories over the run, as a share of the first error, and
``offset_difference_ps`` the difference of their mean errors over the last 20 cycles.

In the hop bench the model settles at its own lock point in the old band, at the hop's clock, and hops on the cycle
of the transistors' strobe. Its shift of the detector error from the mean over the 3 ns before the strobe is
compared with the transistors' (b4 falling against b0 rising) for 14 ns, and ``model_difference_pct`` is the
largest difference as a share of the transistors' largest shift, or of 15 ps where that shift is smaller.
