Controller
==========

The controller (``dll_ctrl``) is not built yet. This page holds the rules that its RTL and its bench must keep, so
that they are written down once before the logic is.

Clock domains
-------------

The controller runs on ``clk_ctrl`` (f/16, 94 to 125 MHz). The register port runs on ``reg_clk``, which the host
supplies and which keeps running while the forwarded clock is absent. The flow closes ``clk_ctrl`` at 7.0 ns with
0.5 ns of uncertainty, so the logic still works, and rejects the clock, up to about 2.3 GHz.

Reset and loss of clock
-----------------------

``rst_n`` is asserted asynchronously and released synchronously in both domains. Only ``rst_n`` resets the
configuration registers and the receiving side of every register transfer. ``clock_lost`` resets the start-up and
tracking state alone, so the interpolator codes and a pending write survive a clock gap. A write must never be
replayed when the clock returns.

Every loss event (``clock_lost``, a harmonic or false lock, the stuck rule, ``vctrl`` outside the window after the
post-hop wait) sets a sticky flag asynchronously. The flag holds until the ``reg_clk`` domain has captured and
acknowledged it, so a loss shorter than a ``reg_clk`` period still sets ``lol``.

Register writes
---------------

Each configuration register is held in the ``reg_clk`` domain and passed to ``clk_ctrl`` with a request and an
acknowledge. A register whose value changed is resent until the acknowledge returns, so writes in successive
``reg_clk`` cycles, and writes made before the forwarded clock starts, all take effect. A whole word is applied on
one ``clk_ctrl`` edge.

Lock and hops
-------------

A hop in lock keeps lock asserted. An up, down, up sequence, or more than six hops without lock, counts as a failed
start. After three failed starts ``cal_fail`` is raised and the controller waits for a restart.

Cases the bench must run
------------------------

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - clock gap of 100 ns after an odd and an even number of register writes
     - codes and registers unchanged, no write replayed
   * - writes in successive ``reg_clk`` cycles, and writes with no forwarded clock
     - every write applied once
   * - loss pulse shorter than a ``reg_clk`` period (``reg_clk`` at 25 MHz)
     - ``lol`` set and readable
   * - ``reg_clk`` and ``clk_ctrl`` at unrelated periods, writes at swept phase
     - every applied code is the old or the new one
   * - drift ramp with a hop up and a hop down
     - lock stays high, ``lol`` stays low
   * - ``order_ok`` dropped in lock
     - ``lol`` set
   * - model beta 15 % low
     - ``cal_fail`` within a bounded time
