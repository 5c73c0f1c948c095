Crossings
=========

The sign-off corners pair slow transistors with slow passives, heat and low supplies, and fast ones with fast
passives, cold and high supplies. A block can also fail where those pairings cross. ``make crossings`` runs the
shortest bench of each block once at each crossing below, outside CI, through ``signoff sim`` with
``crossings/dll_crossings.toml``. It writes each log to ``build/crossings/`` and a summary, failures included, to
``build/crossings/summary.txt``. You can run some benches or crossings alone with
``python3 tools/crossings.py --bench pi --corner slow_cold``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd, vcml
     - Temperature
     - Resistors, capacitors, npn13G2
   * - slow_cold
     - ss
     - 1.14 V, 2.375 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V, 2.375 V
     - 125 C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V, 2.375 V
     - 125 C
     - bcs passives, wcs npn13G2
   * - fast_wcs
     - ff
     - 1.26 V, 2.625 V
     - -40 C
     - wcs passives, bcs npn13G2

The line is simulated from its extraction, as in the sign-off configuration, and every other block from its
schematic. Every bench with a transient runs with the kit's rating check on (``.option warn=1`` and
``.param SWSOA=1`` after the models), and fails on a 'has exceeded' line in any transient. The pump deck and
the interpolator input deck hold no transient. A short deck at fast_wcs, under the header that
``signoff sim`` writes for that crossing, printed the line for an npn13G2 at Vce 1.7 V and for an lv MOS at
1.7 V, so the check holds at the crossings' supplies.

Results
-------

Every figure below comes from one run of each bench at each crossing on commit 8793352, through
``tools/crossings.py``. Each block works at every crossing. One run failed, the monitor deck's at fast_wcs,
which finds no operating point although the block works there (below). The line misses beta and its lag row at some crossings, as before, and
both misses stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench, row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Limit
   * - line, lowest locking frequency
     - 0.900 GHz
     - 1.310 GHz
     - 1.198 GHz
     - 0.947 GHz
     - at most 1.5 GHz
   * - line, highest locking frequency
     - 2.646 GHz
     - 3.419 GHz
     - 3.167 GHz
     - 2.871 GHz
     - at least 2.0 GHz
   * - line, smallest band overlap
     - 12.2 %
     - 14.7 %
     - 13.8 %
     - 15.2 %
     - at least 10 %
   * - line, beta of bands 0 to 3
     - 0.241 to 0.265
     - 0.224 to 0.238 (missed)
     - 0.230 to 0.240
     - 0.249 to 0.278 (missed)
     - 0.225 to 0.275
   * - line, lag behind a vctrl step
     - 669 ps
     - 1164 ps (missed)
     - 1328 ps (missed)
     - 471 ps
     - at most 1061 ps
   * - pump, source current over the window
     - 160.1 to 162.1 uA
     - 183.2 to 188.8 uA
     - 171.5 to 176.6 uA
     - 177.9 to 180.3 uA
     - 157.5 to 192.5 uA
   * - pump, sink current over the window
     - 161.9 uA
     - 186.0 to 186.3 uA
     - 176.2 to 176.4 uA
     - 178.8 uA
     - 157.5 to 192.5 uA
   * - pump, mismatch
     - 1.1 %
     - 1.6 %
     - 2.7 %
     - 0.9 %
     - at most 5 %
   * - pump, capacitance of the idle pump on vctrl
     - 0.954 pF
     - 0.801 to 0.804 pF
     - 0.800 to 0.803 pF
     - 0.954 pF
     - 0.75 to 1.05 pF
   * - pd_pump, offset at V_lo, mid-window, V_hi
     - 0.65 to 1.13 ps
     - 0.45 to 0.95 ps
     - 2.14 to 2.79 ps
     - 2.64 to 2.72 ps
     - at most 5 ps
   * - pd_pump, errors with the wrong charge sign
     - 0
     - 0
     - 0
     - 0
     - none
   * - pd_pump, first pulse pairs that pair the wrong edges
     - 0
     - 0
     - 0
     - 0
     - none
   * - monitor, clock_lost after the clock stops with ck_p = ck_n
     - 23.1 ns
     - 30.8 ns
     - 23.0 ns
     - no operating point
     - at most 100 ns
   * - monitor, clock_lost after the clock stops at a level
     - 50.8 ns
     - 40.9 ns
     - 44.5 ns
     - no operating point
     - at most 100 ns
   * - monitor, trips with the clock running
     - 0
     - 0
     - 0
     - no operating point
     - none
   * - pi_input, input load spread over the lane codes
     - 0.017 fF
     - 0.019 fF
     - 0.021 fF
     - 0.024 fF
     - at most 0.5 fF

Interpolator
------------

The lane simulated has even and odd 4:1 selectors and 16 thermometer units, and is stepped one code at a
time. The ``pi`` bench walks four lanes through a full turn and the ``pi_step`` bench steps a lane one code up
and down at every octant boundary and twice inside an octant, with the clock running. Both met every row at
every crossing, with no rating line in any of their 80 transients. The figures are from the schematic, at 1.5
and 2.0 GHz.

.. list-table::
   :header-rows: 1

   * - Bench, row, 1.5 / 2.0 GHz
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Limit
   * - pi, DNL over a full turn
     - 0.170 / 0.205 LSB
     - 0.164 / 0.102 LSB
     - 0.151 / 0.151 LSB
     - 0.158 / 0.078 LSB
     - at most 0.5 LSB
   * - pi, INL over a full turn
     - 0.28 / 0.27 LSB
     - 0.50 / 0.35 LSB
     - 0.45 / 0.38 LSB
     - 0.42 / 0.27 LSB
     - printed
   * - pi_step, largest excursion from the new phase
     - 1.42 / 1.78 LSB
     - 1.16 / 1.32 LSB
     - 1.25 / 1.42 LSB
     - 1.21 / 1.33 LSB
     - at most 2 LSB
   * - pi_step, cycles until within half an LSB
     - 1 / 2
     - 1 / 1
     - 1 / 2
     - 1 / 1
     - at most 2
   * - pi_step, smallest lane swing from the step on
     - 99.8 / 99.7 %
     - 99.7 / 99.3 %
     - 99.0 / 98.4 %
     - 99.9 / 99.9 %
     - at least 80 %

The largest excursion, 1.78 LSB at slow_cold and 2.0 GHz, comes from the step from code 16 to 15, where one
unit moves back from the odd bus to the even bus. It meets the row with 0.22 LSB to spare, less than at any
corner (1.65 LSB at slow in the sign-off run of commit 205f686).

The ``pi_margins`` bench measures the two static margins that the crossings stress. Four lanes are held with all
16 units on one bus (codes 0, 16, 32 and 48), where the active bus sits lowest and its idle selectors see the
most. The bench prints the lowest cycle mean of the active bus and of the unit drains, the drain's headroom over
the unit's saturation voltage from the model (a DC sweep of one unit at the lane deck's bias), and the unit's
current there as a share of its current at 0.30 V. It then prints the largest Vce of any selector, in the held
lanes and through the ``pi_step`` bench's steps. The 1.5 and 2.0 GHz figures agree within 1 mV for the bus and
drains. The selector figure below is the larger of the two clocks. The crossings come from the runs above, and
tt, slow and fast from ``python3 benches/pi_margins.py --corner NAME`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - tt
     - slow
     - fast
   * - active bus, lowest
     - 0.256 V
     - 0.422 V
     - 0.400 V
     - 0.390 V
     - 0.380 V
     - 0.400 V
     - 0.390 V
   * - unit drain, lowest
     - 0.234 V
     - 0.390 V
     - 0.358 V
     - 0.370 V
     - 0.355 V
     - 0.358 V
     - 0.370 V
   * - drain over the saturation voltage
     - 42 mV
     - 89 mV
     - 54 mV
     - 180 mV
     - 122 mV
     - 54 mV
     - 180 mV
   * - unit current against its current at 0.30 V
     - 97.1 %
     - 103.7 %
     - 102.7 %
     - 102.8 %
     - 102.0 %
     - 102.7 %
     - 102.8 %
   * - selector Vce, held lanes
     - 1.304 V
     - 1.328 V
     - 1.330 V
     - 1.429 V
     - 1.381 V
     - 1.341 V
     - 1.426 V
   * - selector Vce, through the steps
     - 1.305 V
     - 1.329 V
     - 1.331 V
     - 1.429 V
     - 1.382 V
     - 1.341 V
     - 1.426 V

At slow_cold and code 0 the active bus sits at 0.256 V, one selector Vbe under the 1.14 V select line, and the
unit drains at 0.234 V, 42 mV above the unit's saturation voltage of 0.193 V. A unit then gives 63.2 uA
against 65.1 uA at 0.30 V. Every unit on a bus sees the same drain voltage, so at code 0 the compression scales
the lane current and moves no unit's weight against another's. The DNL at this crossing is 0.205 LSB at most.
At fast_wcs the idle selectors see Vce 1.429 V, 0.17 V under the npn13G2 rating of 1.6 V, and the steps add
under 1 mV to it. The passives move it by 3 mV against the fast corner, which has the same transistors,
supplies and temperature.

Monitor at fast_wcs
-------------------

At fast_wcs the monitor deck's first operating point failed in every case of the deck, after dynamic gmin,
true gmin and source stepping. Its operating point solves with the resistors at bcs (as at the fast corner)
or the npn13G2 at wcs, but not with the capacitors alone at bcs. With nodesets from the bcs-resistor solution it
also solves at fast_wcs. Run that way, by
hand on commit 8793352, it gave 26.6 ns with ck_p = ck_n, 49.2 ns at a level and no trip with the clock running,
with no rating line in its three transients. The block works at this crossing, and the bench's start-up is what
fails, so the case stands in ``signoff/pending`` until the deck gets a start that solves there (design notes,
monitor deck operating point at fast_wcs).

Line at the crossings
---------------------

The line locks over the whole clock range with overlapping bands at every crossing. Beta leaves its 0.225 to
0.275 band at fast_hot_low (0.224) and fast_wcs (0.278), and the lag is over its row wherever the transistors
are hot and the supply low (1164 ps at fast_hot_low, 1328 ps at slow_bcs), as at the slow corner. Both are
listed in ``signoff/pending``.

Detector and pump before the mend
---------------------------------

With the pump of commit 78d2a53 the detector and pump bench gave 7.68 ps of offset and 3 errors of the wrong
sign at slow_cold, 7.07 ps and 3 at fast_hot_low, 5.77 ps and 1 at slow_bcs, and 2.18 ps and none at fast_wcs.
The pump's DC rows were met at every crossing (source 160.1 to 188.9 uA, sink 161.8 to 185.9 uA, mismatch at
most 2.3 %). The level shifts' MOS sinks compressed the switch gate swing by an amount that followed temperature,
so source pulses came out wider when cold and narrower when hot. npn13G2 shift sinks mended it (design notes,
pulse balance at the crossings). These figures are from the schematic.
