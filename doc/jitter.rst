Random jitter
=============

The ``jitter`` bench estimates the random jitter that the DLL adds to each phase, from the receiver input to a
lane clock, at the lock point at 2.0 GHz. It measures how far a small charge moves each block's edge (the
impulse sensitivity function, or ISF, of the block) and how much noise the block's devices put on that node
(``.noise``), and combines the two. Every jitter figure on this page is an estimate from simulated sensitivities
and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no transient of
the bench carries noise, and the jitter of a noiseless run is never given as random jitter.

The specification's stretch row ``random_jitter`` holds ``jitter.rj_fs`` to 300 fs at every corner. It is
printed and gates nothing.

How the estimate is made
------------------------

Lock point
   The bench finds the band and control voltage at which the extracted line sets half a period at 2.0 GHz,
   from the settled delay at both window ends of a band, as the loop bench does (band 1 first at tt, band 0 at
   slow, band 2 at fast, and the next band where the lock point falls outside the window). Every run below holds
   ``vctrl`` at that point.

Sensitivities
   A kick is a current pulse of known charge, a 2 ps triangle, injected differentially into a block's output
   pair (into the plus node, out of the minus node) at a set time from the node's crossing. It is a bench stimulus
   at a node, small and short, which is the point of an ISF measurement. Each kick is read one block downstream,
   where the step it leaves has been smoothed into a shifted edge, against the mean crossing of an input upstream
   of every kick of its cycle. Every fourth cycle is left clean, and the delay of each kicked cycle is held
   against the clean cycles either side, since the delay drifts by about 0.1 ps over a run as the transistors
   warm. The shift over the charge, against the kick's time from the unkicked crossing, is the ISF in s/C. A clean
   run of 2 ns first times each node's crossing after the clock, so that the kicks land where they should. Both
   transients run at 200 time steps a cycle.

   .. list-table::
      :header-rows: 1

      * - Site
        - Kicked node
        - Read at
        - Against
        - Kicks, charge
        - Run
      * - receiver (``clk_rx``)
        - ``rx``
        - ``tap0``
        - the pins
        - 20 from -40 to +70 ps, 0.2 fC
        - line block, own cycles
      * - line stage 3
        - ``tap3``
        - ``tap4``
        - ``tap2``
        - 16 from -230 to +80 ps, 0.2 fC
        - line block
      * - phase buffer b1
        - ``ph1``
        - lane 0's input stage on ``ph1``
        - ``tap1``
        - 16 from -60 to +120 ps, 0.1 fC
        - line block
      * - interpolator sum
        - ``sum`` inside ``pi``
        - the lane output
        - both active inputs
        - 16 from -240 to +40 ps, 0.5 fC
        - lane deck, own cycles
      * - interpolator output
        - the lane output
        - the lane output
        - ``sum``
        - 16 from -40 to +3 ps, 0.05 fC
        - lane deck, own cycles

   The line block is ``benches/line_block.sp``, the core without detector, pump and divider chain, driven by the
   bench clock (50 ohm, 30 ps edges) as in the DLL, with the extracted line. The lane deck is the interpolator
   bench's phase chain with one lane at code 8, half way from ``ph0`` to ``ph1``, loaded by 50 fF. A top-level
   source reaches a node inside an instance by its flattened name (``xdll.tap3_p``).

   Four kicks of each site are repeated at twice the charge. The bench fails if the two sizes' sensitivities
   differ by more than 10 % of the peak, if the sensitivity at the late end of a window is above 10 % of the peak
   (30 % at the early end, which stops near half a period before the crossing), or if the largest shift is within
   ten times the scatter of the clean cycles.

Device noise
   Each block is held in a deck of its own: the receiver through the bench's 50 ohm sources and loaded by two
   phase buffers, one as the divider buffer and one for line stage 0's input pair, the phase buffer through 700 ohm (a line stage's output resistance) and loaded by five
   interpolator input stages, line stage 0 of the extracted line with its tail bias and window, through the
   receiver's 167 ohm loads, and the lane's four input stages and interpolator at code 8. Stage 0 stands for the
   kicked stage 3, since it has the same load and its input can be held from outside the drawn line. The
   operating points are the kicked run's input levels at the crossing and at the times by which the square of the
   ISF has gathered a sixth, a half and five sixths of its integral. The lane's operating points hold both active
   inputs at one level, chosen so that its summing node sits where the kicked run has it at that time.

   Each ``.noise`` run reads the differential output of the site with a test current across it as its input, so
   that every device's density, divided by the output's gain from that current, is an equivalent current at the
   kicked node. The kit's flicker sources (named flicker, 1overf and 1/f) are kept apart from the rest. The
   bench fails on any device density that is negative or not a number, on an integrated total that is, and on
   device densities that do not add up to ngspice's own total within 2 %. The sign-off help warns that another
   kit gives a fully-on MOS switch a negative thermal density; the check runs on every device of these decks.
   KLU breaks ``.noise``, so these decks keep the default solver.

Jitter of one edge
   White noise of one-sided density :math:`S(t)` at a node with ISF :math:`\Gamma(t)` gives one edge the variance

   .. math::

      \sigma^2 = \int \Gamma^2(t)\, \frac{S(t)}{2}\, dt,

   since the two-sided density is half the one-sided one. :math:`S(t)` is taken between the operating points, and
   its white level from 100 MHz up, weighted by :math:`|\Gamma(f)|^2`, since a density referred from inside a block falls off
   with the block's own nodes. A slow source moves every part of an edge alike, so it gives the edge times the
   one-sided density

   .. math::

      S_t(f) = \left( \int |\Gamma(t)| \sqrt{S(t, f)}\, dt \right)^2,

   where :math:`|\Gamma|` keeps every part of the edge in phase, a bound from above.

Loop and phases
   Phase ``k`` (tap ``k`` and its inverse, ``45 k`` and ``45 k + 180`` degrees) passes the receiver, ``k + 1``
   line stages (tap 0 is driven by a stage of its own), a phase buffer and a lane. White edge noise is
   independent from stage to stage and from edge to edge, so it adds up stage by stage and spreads evenly up to
   half the clock. The slow densities go through the loop, whose gain a cycle :math:`G = g K / C` comes from
   this corner's mean of the pump's source and sink currents, :math:`g`, for the detector's gain, the line's gain
   :math:`K = dD/dv_{ctrl}` at the lock point and the capacitance :math:`C` on ``vctrl``. Its closed-loop response is
   :math:`H(z) = G / (z - 1 + G)`, with the line's lag left out.

   .. list-table::
      :header-rows: 1

      * - Source
        - How it reaches phase k
      * - receiver
        - Common to every phase. A slow differential current moves rising and falling crossings apart, a duty
          error, and the detector pairs b0's rising edge with b4's falling one, so within its band the loop
          moves the line by twice the error and tap k by ``(k + 1) / 2`` of it.
      * - line stages
        - The white part once for each of the ``k + 1`` stages. The slow part of stage 0 as the receiver's, and of
          a stage beyond tap 0 once where it lies up to tap k, plus ``(k + 1) / 4`` of it through the loop.
      * - tail bias and replica loop
        - Noise at the stages' load gate, read within the replica loop's own bandwidth and referred to ``vctrl``
          through the gain at 1 kHz, moves every stage's delay alike by ``K`` per volt, ``(k + 1) / 4`` of the line
          at tap k. The loop takes out what lies within its band (``|1 - H|^2``).
      * - phase buffer
        - Once. b0's and b4's slow parts also come back through the loop.
      * - interpolator lane
        - Once, summing node and output.
      * - charge pump
        - Its output current noise with both sources on, as in each 70 ps reset pulse, and idle, averaged over the
          cycle (white with the on-time share ``d = 0.14``, flicker with ``d^2``, after PLL Dynamics and Phase
          Noise, section 12.3, Eq. 12.10), reaches the line through ``H / (g f_ref)`` and tap k by
          ``(k + 1) / 4``.

   Every density is integrated from 1 MHz, below which a drift counts as wander rather than jitter, to half the
   clock, 1 GHz. The bench prints ``rj_fs`` for each of the four phases and the share of the worst phase's
   variance that each source and flicker noise take, and writes ``jitter_results.json`` in its run folder.

Results
-------

Every figure in this section comes from the bench's runs at tt, slow and fast in the clean-clone CI run of commit
6b4ce8d, on the extracted line and the other blocks' schematics. The runs by hand on commit 129bff6, which the plot
below is made from, gave the same figures to the last digit. Every jitter figure is an estimate from
simulated sensitivities and device noise.

.. list-table:: Estimated random jitter at a lane clock, fs rms
   :header-rows: 1

   * - Phase
     - Stages passed
     - tt
     - slow
     - fast
   * - 0 (0 and 180 degrees)
     - 1
     - 465.5
     - 544.0
     - 447.5
   * - 1 (45 and 225 degrees)
     - 2
     - 607.5
     - 658.8
     - 648.9
   * - 2 (90 and 270 degrees)
     - 3
     - 770.9
     - 792.0
     - 874.6
   * - 3 (135 and 315 degrees)
     - 4
     - 944.6
     - 935.9
     - 1109.9

Every phase is over the stretch row's 300 fs at every corner. The worst phase is phase 3 at every corner, and
its variance splits by source as below (rms of each source in fs, its share of the variance in parentheses).

.. list-table:: Sources at phase 3
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
     - Budget
   * - receiver
     - 32 (0.12 %)
     - 40 (0.18 %)
     - 33 (0.09 %)
     - 80
   * - line stages, four
     - 428 (20.5 %)
     - 483 (26.6 %)
     - 392 (12.5 %)
     - 120 (60 a stage)
   * - tail bias and replica loop
     - 747 (62.6 %)
     - 640 (46.8 %)
     - 979 (77.8 %)
     - none
   * - phase buffer
     - 125 (1.7 %)
     - 146 (2.4 %)
     - 98 (0.8 %)
     - 80
   * - interpolator lane
     - 347 (13.5 %)
     - 436 (21.7 %)
     - 303 (7.4 %)
     - 100
   * - charge pump
     - 116 (1.5 %)
     - 141 (2.3 %)
     - 129 (1.4 %)
     - 50
   * - flicker, all sources
     - 3.7 %
     - 4.2 %
     - 2.5 %
     -

.. figure:: images/jitter_by_source.png

   Estimated jitter of each source at phase 3, split by device kind and flicker noise, from the runs above
   (``tools/plot_jitter.py``). A bar's length is the source's rms, and each part's length its share of the
   source's variance.

The tail bias and the line's replica loop set most of the jitter. The densities and per-block figures from here on
come from the bench's runs on commit d8a8764, before the V-to-I amplifier of the tail bias was biased from ``iref``
(commit cb1072c), and were not read again from the later runs. At fast, their noise at the stages' load gate
is 110 to 190 nV/Hz^0.5 referred to ``vctrl`` from 10 to 300 MHz, highest near 300 MHz, and it moves the delay of
every stage at once by the line's gain of 282 ps/V. The loop takes out only what lies below its 20 MHz. At
30 MHz the reference mirrors of ``tail_bias`` (``xmk1``, ``xmk2`` and their copies) give half of it, and its other
MOS and its resistors most of the rest. A filter there would have to keep out of the path from ``vctrl``, whose
lag sets the loop's damping.

Each line stage adds 181 to 220 fs to an edge, three times its budget: its edge crosses at 2.8 mV/ps at tt, so
a little noise moves it far, and its short PMOS triode loads and its tail (flicker corners of 53 to 72 MHz and
near 10 MHz) set most of that noise. The interpolator's summing node, filtered to about 80 ps, and its input
stages set the lane's 303 to 436 fs.

.. list-table:: One edge of one block, white noise, fs rms
   :header-rows: 1

   * - Block
     - tt
     - slow
     - fast
   * - receiver
     - 33
     - 39
     - 34
   * - line stage
     - 196
     - 220
     - 181
   * - phase buffer
     - 121
     - 142
     - 97
   * - interpolator summing node and output
     - 315 and 147
     - 364 and 240
     - 287 and 97

.. list-table:: Lock point and loop
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, x
     - 1, 0.682
     - 0, 0.611
     - 2, 0.681
   * - line gain dD/dvctrl
     - 270.9 ps/V
     - 263.9 ps/V
     - 281.9 ps/V
   * - pump current, capacitance on vctrl
     - 177.0 uA, 0.931 pF
     - 174.8 uA, 1.020 pF
     - 178.9 uA, 0.848 pF
   * - loop gain a cycle, bandwidth
     - 0.0515, 16.85 MHz
     - 0.0452, 14.74 MHz
     - 0.0595, 19.53 MHz

The model bench, which holds the line's lag, gives 16.1 to 17.8 MHz at tt, 15.2 to 17.0 MHz at slow and 16.9 to
18.5 MHz at fast over the lock points from 1.5 to 2.0 GHz (CI run of commit 205f686).

.. list-table:: Kicks: peak sensitivity and the largest difference of the two charges, as a share of the peak
   :header-rows: 1

   * - Site
     - tt
     - slow
     - fast
   * - receiver
     - -0.86 ps/fC, 4.5 %
     - -0.88 ps/fC, 5.7 %
     - -0.91 ps/fC, 2.0 %
   * - line stage 3
     - -5.61 ps/fC, 2.1 %
     - -4.80 ps/fC, 1.8 %
     - -6.46 ps/fC, 1.8 %
   * - phase buffer b1
     - -1.80 ps/fC, 4.1 %
     - -1.71 ps/fC, 3.7 %
     - -1.85 ps/fC, 8.2 %
   * - interpolator sum
     - -1.83 ps/fC, 1.0 %
     - -2.20 ps/fC, 1.6 %
     - -1.64 ps/fC, 0.9 %
   * - interpolator output
     - -4.32 ps/fC, 0.6 %
     - -6.81 ps/fC, 1.7 %
     - -3.03 ps/fC, 0.5 %

The flicker corners of the npn13G2 pairs and the load resistors lie between 3 kHz and 0.9 MHz, below the band, and
those of the line stages' MOS from 10 to 72 MHz. The bench took 2.7, 3.1 and 3.7 core-minutes at tt, slow and
fast, 9.5 of its 10 (``tools/cpu_times.py``).

What the estimate leaves out
----------------------------

- Line stage 3's sensitivity is paired with stage 0's device noise, whose input is driven by the receiver's
  load (167 ohm) where stage 3 sees a stage's (about 700 ohm), which changes the share of base current noise.
- The operating points are quasi-static: each device's density follows the input levels of its block at that
  time, and the lane's follow its summing node.
- A kick that moves a rising edge alone changes the pulse width that the later slow stages see, and they pass part
  of that on as a change of their delay. The estimate counts each edge shift at the next block only, so this
  knock-on is left out for every source.
- The line's lag behind ``vctrl`` is left out of the loop response, and the bias path is taken as a
  quasi-static delay change up to 1 GHz beyond what its own loop filters.
- Only the rising edge is kicked. The falling edges are taken to carry the same jitter, as the pairs are
  symmetric.
- The interpolator is measured at code 8 alone, on the interpolator bench's phase chain, whose stages drive the
  input stages through about 2 kohm where a phase buffer has 150 ohm.
- Supply, substrate and reference-current noise are left out, and so is the forwarded clock's own jitter.
- The runs are at 2.0 GHz only. At 1.5 GHz the line runs at a lower tail current and its edges are slower, so the
  line stages' share is likely larger there. That run would take about another 3 core-minutes a corner, beyond
  the bench's budget, and was not made.

Running it
----------

``make jitter CORNER=slow`` runs the bench at one corner outside the sign-off and leaves its runs in
``build/benches/jitter_slow``. ``signoff sim signoff/dll.toml jitter --corner slow`` runs it with the sign-off's
models and netlists. ``python3 tools/plot_jitter.py RESULT...`` draws the figure above from the
``jitter_results.json`` of each corner's run.
