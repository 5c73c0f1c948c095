Loop model
==========

The loop model (``dll/model.py``) is a sampled z-domain model that steps once per reference cycle. It takes
every parameter from block simulations at the corner it models, so you can use it for what the transistor
benches can't reach in CPU time: bandwidth over the whole band plan, lock from preset codes, the cold start
through the band search, and temperature ramps of 100 us.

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
the pump mismatch and the pump's own leakage do not explain (switch injection). While ``pd_hold`` is high, or
``pd_en`` low, only the leakage moves ``v``.

The line's settled delay in band ``k`` has ``1/D`` linear in ``x``, because the tail current is, and scales with
temperature about the corner's own temperature ``T_0``:

.. math::

   D_s(k, x, \theta) = \frac{1 + a_1 (\theta - T_0) + a_2 (\theta - T_0)^2}
                            {1/D(k, 0) + x \left( 1/D(k, 1) - 1/D(k, 0) \right)},
   \qquad x = \frac{v/v_{dd} - 0.5/1.2}{0.2/1.2}.

The line follows its settled delay with the lag ``tau`` of the replica loops,

.. math::

   D[n+1] = D_s + (D[n] - D_s)\, e^{-T/\tau}.

A band change moves ``1/D_s`` from the old band's value to the new one with the tail current's own time constant
(``tau_up`` or ``tau_down``), and a preset pulls ``v`` towards ``V_up``, ``V_dn`` or ``V_lo`` with the preset time
constant. The comparators read ``v`` against the ladder's ``V_lo`` and ``V_hi`` once per controller cycle (16
reference cycles), and ``order_ok`` is high while ``D`` modulo ``2T`` lies between 0 and ``T``. The controller's
rules run as in the RTL, one decision per controller cycle.

Linearised about a lock point, one cycle of the loop is

.. math::

   L(z) = \frac{G (1 - a) z^{-1}}{(1 - z^{-1})(1 - a z^{-1})},\qquad G = \frac{g\, K_{dl}}{C},\qquad a = e^{-T/\tau},

with ``g`` the measured gain (charge per cycle per second of error) and ``K_dl = dD/dv``. The bandwidth is the
-3 dB frequency of ``L/(1+L)``, and the phase margin is read where ``|L| = 1``.

Parameters
----------

The model bench measures every parameter at its corner before it runs the model. The loop bench measures the same
figures for its own band and clock.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - ``D(k, 0)``, ``D(k, 1)``
     - the whole core with ``vctrl`` held at each window end, each band, clocked near its own lock period and read
       after it has settled (``dll/line.py``)
   * - ``a_1``, ``a_2``
     - one point of the line (band 1, x = 0.5) at -40, 27 and 125 C with the corner's models and supplies
   * - ``tau``
     - the line's delay after a ``vctrl`` step from x = 0.3 to 0.7
   * - ``g``, ``Q(0)``, ``t_rst``
     - the detector and pump with a feedback clock late and early by 10 and 20 ps, ``vctrl`` held at each window end
   * - ``I_src``, ``I_snk``
     - the pump with one side switched on, DC at each window end
   * - ``I_leak``, ``C``
     - the idle pump, the window block and the tail bias on ``vctrl``, DC and a 20 MHz AC reading, with ``vctrl``
       held through a choke. The pump runs in a deck of its own, biased at the tail bias's ``nbias``
   * - ``V_lo``, ``V_up``, ``V_dn``, ``V_hi``
     - the window block's ladder at its operating point
   * - preset time constant
     - the window block pulling ``vctrl`` from ``V_lo`` to ``V_up``, the pump stood in for by its capacitance
   * - ``tau_up``, ``tau_down``
     - the tail bias's output current after a band step from 1 to 2 and back, ``vctrl`` held mid-window, the line's
       mirror input held at 0.65 V

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - what the model bench runs
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``phase_margin_deg``
     - every lock point of 11 clocks from 1.5 to 2.0 GHz, in every band whose window holds it
   * - ``lock_time_us``
     - a start at each lock point's band from the ``V_up`` and the ``V_dn`` preset, at 1.5, 1.75 and 2.0 GHz,
       until lock rises with the error held within 15 ps from then on
   * - ``cold_start_us``
     - reset (band 0 at ``V_lo``) through the band search to lock, at the same clocks
   * - ``drift_error_ps``, ``drift_band_steps``, ``drift_lock_losses``
     - -40 to 125 C in 100 us and back, in lock, at 1.5 and 2.0 GHz and at every clock whose lock point sits on
       a band's ``V_lo`` at 42.5 C (so each ramp must hop); the fewest hops in one ramp direction
   * - ``drift_offset_ps``
     - the largest mean phase error of a ramp, away from hops, where the pump delivers the net current that the
       drift needs
   * - ``drift_ripple_mv``
     - the largest peak-to-peak ``vctrl`` within a cycle during the ramps, away from hops: the leading pulse
       alone, the overlap's mismatch and the leakage over a period

In the loop bench the model starts from the transistor run's band, ``vctrl`` and first error, with the pump
switched on at the reference edge that the detector swallows after ``pd_en``. ``step_agreement_pct`` is the
largest difference of the two phase-error trajectories over the run, as a share of the first error.
