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
   * - fast_hot_high
     - ff
     - 1.26 V, 2.375 V
     - 125 C
     - bcs
   * - fast_hot_both_high
     - ff
     - 1.26 V, 2.625 V
     - 125 C
     - bcs
   * - slow_cml_high
     - ss
     - 1.14 V, 2.625 V
     - 125 C
     - wcs

The line is simulated from its extraction, as in the sign-off configuration, and every other block from its
schematic. Every bench with a transient runs with the kit's rating check on (``.option warn=1`` and
``.param SWSOA=1`` after the models), and fails on a 'has exceeded' line in any transient. The pump deck and
the interpolator input deck hold no transient. A short deck at fast_wcs, under the header that
``signoff sim`` writes for that crossing, printed the line for an npn13G2 at Vce 1.7 V and for an lv MOS at
1.7 V, so the check holds at the crossings' supplies.

Results
-------

The figures below come from one run of each bench at each crossing through ``tools/crossings.py``, on the
circuits of commit 1c82206. The line sets half a period over the whole clock range with overlapping bands at
every crossing. Each crossing is named by what it pairs: fast transistors when hot reach the least delay, and
slow ones when hot the most.

.. list-table::
   :header-rows: 1

   * - Bench, row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_high
     - fast_hot_both_high
     - slow_cml_high
     - Limit
   * - line, lowest locking frequency
     - 0.920 GHz
     - 1.310 GHz
     - 1.222 GHz
     - 0.976 GHz
     - 1.351 GHz
     - 1.358 GHz
     - 0.880 GHz
     - at most 1.5 GHz
   * - line, highest locking frequency
     - 2.622 GHz
     - 3.406 GHz
     - 3.143 GHz
     - 2.886 GHz
     - 3.506 GHz
     - 3.508 GHz
     - 2.315 GHz
     - at least 2.0 GHz
   * - line, smallest band overlap
     - 11.0 %
     - 14.4 %
     - 12.8 %
     - 14.3 %
     - 14.8 %
     - 14.8 %
     - 12.6 %
     - at least 10 %
   * - line, beta of bands 0 to 3
     - 0.231 to 0.259
     - 0.230 to 0.236
     - 0.221 to 0.233 (missed)
     - 0.242 to 0.274
     - 0.230 to 0.237
     - 0.230 to 0.235
     - 0.225 to 0.238
     - 0.225 to 0.275
   * - line, lag behind a vctrl step
     - 457 ps
     - 873 ps
     - 1032 ps
     - 337 ps
     - 796 ps
     - 794 ps
     - 937 ps
     - at most 1061 ps

Beta leaves its band at slow_bcs alone (0.221 in band 0), where the delay at the highest current spans least,
and this stands in ``signoff/pending``. The lag meets its row at every crossing. The lowest locking frequency
moves by 3.6 % from vdd 1.14 to 1.26 V at fast and hot (fast_hot_low against fast_hot_high) and by 0.5 % from
vcml 2.375 to 2.625 V (fast_hot_high against fast_hot_both_high), and the highest at slow and hot by 0.02 % with
vcml (the line bench at the slow corner against slow_cml_high), since the swing and the tail current both come from the
tail bias's unit current.

.. list-table::
   :header-rows: 1

   * - Bench, row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_high
     - fast_hot_both_high
     - slow_cml_high
     - Limit
   * - pump, source current over the window
     - 160.2 to 162.1 uA
     - 183.7 to 189.2 uA
     - 171.9 to 176.9 uA
     - 178.0 to 180.4 uA
     - 188.2 to 192.5 uA
     - 188.7 to 193.0 uA (missed)
     - 172.1 to 176.8 uA
     - 157.5 to 192.5 uA
   * - pump, sink current over the window
     - 161.9 to 162.0 uA
     - 186.5 to 186.7 uA
     - 176.7 to 177.0 uA
     - 178.8 uA
     - 189.5 to 189.6 uA
     - 190.1 to 190.2 uA
     - 177.3 to 177.6 uA
     - 157.5 to 192.5 uA
   * - pump, mismatch
     - 1.1 %
     - 1.6 %
     - 2.8 %
     - 0.8 %
     - 1.5 %
     - 1.5 %
     - 3.1 %
     - at most 5 %
   * - pump, capacitance of the idle pump on vctrl
     - 0.955 pF
     - 0.802 to 0.805 pF
     - 0.801 to 0.803 pF
     - 0.954 pF
     - 0.800 to 0.803 pF
     - 0.800 to 0.802 pF
     - 0.962 to 0.967 pF
     - 0.75 to 1.05 pF
   * - pd_pump, offset at V_lo, mid-window, V_hi
     - 2.41 to 3.19 ps
     - 2.72 to 3.60 ps
     - 0.17 to 0.48 ps
     - rating exceeded
     - 3.22 to 3.85 ps
     - 3.01 to 3.69 ps
     - rating exceeded
     - at most 5 ps
   * - pd_pump, errors with the wrong charge sign
     - 0
     - 0
     - 0
     - rating exceeded
     - 0
     - 0
     - rating exceeded
     - none
   * - pd_pump, first pulse pairs that pair the wrong edges
     - 0
     - 0
     - 0
     - rating exceeded
     - 0
     - 0
     - rating exceeded
     - none
   * - monitor, clock_lost after the clock stops with ck_p = ck_n
     - 23.1 ns
     - 30.8 ns
     - 23.0 ns
     - 26.6 ns
     - 35.8 ns
     - 42.9 ns
     - no divided clock
     - at most 100 ns
   * - monitor, clock_lost after the clock stops at a level
     - 50.8 ns
     - 40.9 ns
     - 44.5 ns
     - 49.2 ns
     - 44.8 ns
     - 44.9 ns
     - no divided clock
     - at most 100 ns
   * - monitor, trips with the clock running
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - no divided clock
     - none
   * - pi_input, input load spread over the lane codes
     - 0.017 fF
     - 0.019 fF
     - 0.021 fF
     - 0.024 fF
     - 0.019 fF
     - 0.019 fF
     - 0.010 fF
     - at most 0.5 fF

The cases below fail, with the interpolator's at slow_cml_high (Interpolator), and each stands in
``signoff/pending``. None of these decks holds the delay line or its bias, except the detector and pump bench,
whose failures lie in the detector's start-up, and the same decks on commit eaf265b, before the line's change,
failed at fast_wcs and slow_cml_high too.

- The detector and pump bench stops on a rating line at fast_wcs (the detector's disable follower at Vce
  1.622 V, 3.4 ns after its start) and at slow_cml_high (its disable cascode at 1.607 V). Both crossings put
  vcml at 2.625 V.
- At slow_cml_high the monitor deck's divided clock never runs, so ``clock_lost`` is high before the clock
  stops. The divider chain or the CML-to-CMOS converter does not work at slow and hot with vdd at 1.14 V and
  vcml at 2.625 V.
- The pump's source current reaches 192.97 uA at fast_hot_both_high, 0.47 uA over its row.

Interpolator
------------

The lane simulated has even and odd 4:1 selectors and 16 thermometer units, and is stepped one code at a
time. The ``pi`` bench walks four lanes through a full turn and the ``pi_step`` bench steps a lane one code up
and down at every octant boundary and twice inside an octant, with the clock running. Both met every row at six
of the seven crossings, with no rating line in any of their transients, and fail at slow_cml_high (below). The
figures are from the schematic, at 1.5 and 2.0 GHz. The first four crossings come from the crossings run of
commit 8793352 and the two fast and hot crossings at vdd 1.26 V from the run above. Neither the lane nor its
benches have changed since commit 8793352.

.. list-table::
   :header-rows: 1

   * - Bench, row, 1.5 / 2.0 GHz
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_high
     - fast_hot_both_high
     - Limit
   * - pi, DNL over a full turn
     - 0.170 / 0.205 LSB
     - 0.164 / 0.102 LSB
     - 0.151 / 0.151 LSB
     - 0.158 / 0.078 LSB
     - 0.170 / 0.105 LSB
     - 0.170 / 0.106 LSB
     - at most 0.5 LSB
   * - pi, INL over a full turn
     - 0.28 / 0.27 LSB
     - 0.50 / 0.35 LSB
     - 0.45 / 0.38 LSB
     - 0.42 / 0.27 LSB
     - 0.50 / 0.36 LSB
     - 0.50 / 0.36 LSB
     - printed
   * - pi_step, largest excursion from the new phase
     - 1.42 / 1.78 LSB
     - 1.16 / 1.32 LSB
     - 1.25 / 1.42 LSB
     - 1.21 / 1.33 LSB
     - 1.10 / 1.13 LSB
     - 1.11 / 1.13 LSB
     - at most 2 LSB
   * - pi_step, cycles until within half an LSB
     - 1 / 2
     - 1 / 1
     - 1 / 2
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - at most 2
   * - pi_step, smallest lane swing from the step on
     - 99.8 / 99.7 %
     - 99.7 / 99.3 %
     - 99.0 / 98.4 %
     - 99.9 / 99.9 %
     - 99.8 / 99.5 %
     - 99.8 / 99.5 %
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
drains. The selector figure below is the larger of the two clocks. The first four crossings and tt, slow and fast come from
the crossings run of commit 8793352 and ``python3 benches/pi_margins.py --corner NAME`` on that commit, the two fast
and hot crossings at vdd 1.26 V from the run above. Neither the lane nor these benches have changed since.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_high
     - fast_hot_both_high
     - tt
     - slow
     - fast
   * - active bus, lowest
     - 0.256 V
     - 0.422 V
     - 0.400 V
     - 0.390 V
     - 0.540 V
     - 0.541 V
     - 0.380 V
     - 0.400 V
     - 0.390 V
   * - unit drain, lowest
     - 0.234 V
     - 0.390 V
     - 0.358 V
     - 0.370 V
     - 0.506 V
     - 0.507 V
     - 0.355 V
     - 0.358 V
     - 0.370 V
   * - drain over the saturation voltage
     - 42 mV
     - 89 mV
     - 54 mV
     - 180 mV
     - 206 mV
     - 206 mV
     - 122 mV
     - 54 mV
     - 180 mV
   * - unit current against its current at 0.30 V
     - 97.1 %
     - 103.7 %
     - 102.7 %
     - 102.8 %
     - 106.9 %
     - 106.9 %
     - 102.0 %
     - 102.7 %
     - 102.8 %
   * - selector Vce, held lanes
     - 1.304 V
     - 1.328 V
     - 1.330 V
     - 1.429 V
     - 1.210 V
     - 1.454 V
     - 1.381 V
     - 1.341 V
     - 1.426 V
   * - selector Vce, through the steps
     - 1.305 V
     - 1.329 V
     - 1.331 V
     - 1.429 V
     - 1.211 V
     - 1.455 V
     - 1.382 V
     - 1.341 V
     - 1.426 V

At slow_cold and code 0 the active bus sits at 0.256 V, one selector Vbe under the 1.14 V select line, and the
unit drains at 0.234 V, 42 mV above the unit's saturation voltage of 0.193 V. A unit then gives 63.2 uA
against 65.1 uA at 0.30 V. Every unit on a bus sees the same drain voltage, so at code 0 the compression scales
the lane current and moves no unit's weight against another's. The DNL at this crossing is 0.205 LSB at most.
Among the crossings that pass, the idle selectors see the most at fast_hot_both_high, Vce 1.455 V, 0.15 V under
the npn13G2 rating of 1.6 V, and the steps add under 1 mV to it.

At slow_cml_high (vdd 1.14 V, vcml 2.625 V) the interpolator benches fail. The ``pi`` bench stops on an idle
selector at Vce 1.600 V against its 1.6 V rating, and the ``pi_step`` and ``pi_margins`` benches find no operating
point at 2.0 GHz. The case stands in ``signoff/pending``.

Detector and pump before the mend
---------------------------------

With the pump of commit 78d2a53 the detector and pump bench gave 7.68 ps of offset and 3 errors of the wrong
sign at slow_cold, 7.07 ps and 3 at fast_hot_low, 5.77 ps and 1 at slow_bcs, and 2.18 ps and none at fast_wcs.
The pump's DC rows were met at every crossing (source 160.1 to 188.9 uA, sink 161.8 to 185.9 uA, mismatch at
most 2.3 %). The level shifts' MOS sinks compressed the switch gate swing by an amount that followed temperature,
so source pulses came out wider when cold and narrower when hot. npn13G2 shift sinks mended it (design notes,
pulse balance at the crossings). These figures are from the schematic.
