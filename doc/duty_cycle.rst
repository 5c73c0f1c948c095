Duty cycle of the forwarded clock
=================================

The line is locked on one pair of edges. The phase detector compares the rising edge of tap 0 (through ``b0``)
with the falling edge of tap 4 (through ``b4``, inverted), so the loop sets the line's delay to the period less the
high time, not to half a period. With a forwarded clock of duty cycle d at tap 0 that every stage passes unchanged,
the line settles at (1 - d) T and each stage at (1 - d) T/4. The four rising phases and the four falling phases
keep that stage spacing, and the 135 to 180 degree gap, from ``ph3`` rising to ``ph0`` falling, takes what is left:

.. math::

   g_{135} = T \left( 1.75\, d - 0.75 \right).

At 50 % this is T/8 (62.5 ps at 2.0 GHz). Every percent of duty error moves this gap by 1.75 % of the period
(8.75 ps at 2.0 GHz), and the other seven gaps by a quarter of a percent each the other way. The 315 to 360 degree
gap is the locked pair, so it stays at one stage delay.

The stages do not pass a duty error unchanged. A CML stage whose half cycles differ in length ends the shorter one
before its output has settled, so that half cycle leaves the stage with less swing and a shorter width, and the
next stage shortens it again. The effect grows as the tail current falls, because the replica holds the swing, so
the load resistance and with it the output time constant rise. The duty therefore departs further from 50 % at
each tap, and with d0 and d4 the duty at ``ph0`` and at ``b4`` the gap becomes

.. math::

   g_{135} = T \left( d_0 - 0.75\,(1 - d_4) \right),

which is further from T/8 than the first formula gives.

The IP has no duty-cycle corrector yet. Until one is built, you must hold the forwarded clock at the pins within
the duty range for which the table below shows both lock and the spacing that your receiver needs.

Results
-------

Every figure below comes from the loop bench (``benches/loop.py --corner tt --fclk 2.0e9 --duty D``) at the
typical corner and 2.0 GHz, one run for each duty D at the pins, on commit d5e621e, with the extracted delay line
and the other blocks' schematics. ``ck_p`` is high for D of each period and ``ck_n`` is its complement, each driven
through 50 ohm with 30 ps edges. Each run starts 48 to 77 ps off lock in the band that the bench picks and holds
that band, so no hop is made. ``make duty`` runs the five points, two side by side, writes each log to
``build/duty/`` and the full table, with all eight gaps and the duty at every buffered tap, to
``build/duty/summary_tt_2.0GHz.md``.

.. list-table::
   :header-rows: 1

   * - Duty at the pins
     - 45 %
     - 48 %
     - 50 %
     - 52 %
     - 55 %
   * - Lock
     - no
     - yes
     - yes
     - yes
     - yes
   * - Band
     - 2
     - 1
     - 1
     - 1
     - 1
   * - First phase error
     - -77.0 ps
     - -50.8 ps
     - -48.4 ps
     - +60.6 ps
     - +70.8 ps
   * - Cycles held, detector error within 15 ps
     - 0
     - 114
     - 115
     - 124
     - 122
   * - Cycles held, eight phases and detector within 15 ps
     - 0
     - 0
     - 115
     - 124
     - 0
   * - Static phase error
     -
     - -0.21 ps
     - -0.40 ps
     - +0.49 ps
     - +0.35 ps
   * - Gap 135 to 180 degrees
     -
     - 27.4 ps
     - 61.9 ps
     - 87.6 ps
     - 121.0 ps
   * - Other seven gaps
     -
     - 64.3 to 70.2 ps
     - 62.2 to 63.1 ps
     - 57.5 to 60.2 ps
     - 51.9 to 55.9 ps
   * - Spacing error
     -
     - 35.1 ps
     - 0.64 ps
     - 25.1 ps
     - 58.5 ps
   * - Duty at ``ph0`` (tap 0 through ``b0``)
     - 43.4 %
     - 47.4 %
     - 50.0 %
     - 52.3 %
     - 55.7 %
   * - Duty at ``b4`` (tap 4)
     - 29.9 %
     - 44.0 %
     - 50.0 %
     - 53.9 %
     - 58.3 %
   * - ``vctrl`` over the last 100 cycles, in x
     - -0.50 to 1.30
     - 0.93 to 1.08
     - 0.59 to 0.69
     - 0.37 to 0.42
     - -0.06 to 0.02

The duty, the detector's error, ``vctrl`` and the gaps are read over the last 100 cycles of each run, the gaps
and the spacing error as the loop bench reads them. The static phase error is the detector's mean error over those
cycles. The loop bench's own held count asks every one of the eight phases to be within 15 ps of its ideal place as
well, which the uneven gaps alone defeat at 48 and 55 %, so the detector's own count is the one that shows lock.
The first phase error at 45 % is read from the waves, since the bench stopped before it printed its figures. The
50 % run is the loop bench's ordinary run and also gave 131.2 mW for the whole IP. The power run was not made at
the other duties.

What you see
------------

From 48 to 55 % the loop locks within 0.5 ps of static phase error, but the eight phases are not evenly spaced.
The rising phases and the falling phases each keep an even spacing of one stage delay, and the 135 to 180 degree
gap absorbs the duty error, about 12 to 17 ps of spacing error for each percent of duty between 48 and 52 %. That
is already 25 to 35 ps at 48 and 52 %, against the 8 ps that the specification allows for the phase spacing. Of
the duties run, only 50 % keeps the spacing within 8 ps. If the spacing error grows linearly between the runs at
48, 50 and 52 %, it stays within 8 ps for a duty from about 49.6 to 50.6 % at the pins.

The 135 to 180 degree gap follows the second formula above within about 1 ps. At 55 % the first formula gives
106.3 ps and the run shows 121.0 ps, because the duty grows from 55.7 % at ``ph0`` to 58.3 % at ``b4``.

At 48 % ``vctrl`` settled 16 mV above V_hi (x = 1.08) and at 55 % 8 mV below V_lo (x = -0.04), because the lock
point moves with the duty. In the IP the controller would hop to the next band there. The bench holds its band,
so the figures after such a hop were not measured.

At 45 % the loop does not lock. The lock point asks for 275 ps of delay, which the bench finds in band 2, and there
the short high half cycle shrinks at every stage until it collapses at tap 4. The detector's error stays early,
between -34 and -85 ps, because the falling edge of ``b4`` moves earlier as the line slows once the pulse has
shrunk, so the pump keeps raising ``vctrl``. About every 20 ns the high half cycle at ``b4`` falls below 30 ps and
vanishes for three cycles. The detector then sees no feedback edge, and ``vctrl`` falls by about 0.35 V in those
cycles, close to what the full sink current gives, before it climbs again. ``vctrl`` runs from x = -0.50 to 1.30
in each of these 20 ns cycles, below V_lo and above V_hi, and not one cycle holds the detector's error within
15 ps. In the IP the controller would see both comparators in turn. The controller was not in these runs.
