Crossings
=========

The sign-off corners pair slow transistors with slow passives, heat and low supplies, and fast ones with fast
passives, cold and high supplies. A block can also fail where those pairings cross. ``make crossings`` runs the
shortest bench of each block once at each crossing below, outside CI, through ``signoff sim`` with
``crossings/dll_crossings.toml``. It writes each log to ``build/crossings/`` and a summary, failures included, to
``build/crossings/summary.txt``.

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

Results
-------

Each block works at every crossing. The detector and pump missed their offset row at three crossings with the
pump of commit 78d2a53 (below), and were mended. The line misses beta and its lag row at some crossings, and
those two stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench, row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Limit
   * - line, lowest locking frequency
     - 0.955 GHz
     - 1.379 GHz
     - 1.256 GHz
     - 1.006 GHz
     - at most 1.5 GHz
   * - line, highest locking frequency
     - 2.722 GHz
     - 3.559 GHz
     - 3.270 GHz
     - 3.010 GHz
     - at least 2.0 GHz
   * - line, smallest band overlap
     - 12.0 %
     - 14.8 %
     - 13.0 %
     - 14.9 %
     - at least 10 %
   * - line, beta of bands 0 to 3
     - 0.233 to 0.263
     - 0.221 to 0.237 (missed)
     - 0.224 to 0.239 (missed)
     - 0.247 to 0.277 (missed)
     - 0.225 to 0.275
   * - line, lag behind a vctrl step
     - 629 ps
     - 1142 ps (missed)
     - 1284 ps (missed)
     - 460 ps
     - at most 1061 ps
   * - pump, source current over the window
     - 160.0 to 162.2 uA
     - 183.7 to 189.6 uA
     - 172.2 to 177.7 uA
     - 177.9 to 180.3 uA
     - 157.5 to 192.5 uA
   * - pump, sink current over the window
     - 162.0 uA
     - 186.3 to 186.5 uA
     - 176.6 to 176.7 uA
     - 178.8 uA
     - 157.5 to 192.5 uA
   * - pump, mismatch
     - 1.2 %
     - 1.7 %
     - 2.6 %
     - 0.8 %
     - at most 5 %
   * - pd_pump, offset at V_lo, mid-window, V_hi
     - 0.02 to 0.11 ps
     - 0.17 to 0.24 ps
     - 0.11 to 1.13 ps
     - 1.30 to 1.35 ps
     - at most 5 ps
   * - pd_pump, errors with the wrong charge sign
     - 0
     - 0
     - 0
     - 0
     - none
   * - monitor, clock_lost after the clock stops with ck_p = ck_n
     - 23.1 ns
     - 30.7 ns
     - 23.0 ns
     - 26.5 ns
     - at most 100 ns
   * - monitor, clock_lost after the clock stops at a level
     - 51.1 ns
     - 40.9 ns
     - 42.2 ns
     - 49.2 ns
     - at most 100 ns
   * - monitor, trips with the clock running
     - 0
     - 0
     - 0
     - 0
     - none
   * - pi_input, input load spread over the lane codes
     - 0.017 fF
     - 0.018 fF
     - 0.020 fF
     - 0.024 fF
     - at most 0.5 fF
   * - pi, DNL at 1.5 and 2.0 GHz, the larger
     - 0.231 LSB
     - 0.140 LSB
     - 0.182 LSB
     - 0.150 LSB
     - at most 0.5 LSB

The line and pump rows come from commit 712b16c, the detector and pump rows from the pump of commit 2c2719c,
and the monitor, interpolator input and interpolator rows from the benches and blocks of commit 138986f, which
have not changed since.

Detector and pump before the mend
---------------------------------

With the pump of commit 78d2a53 the detector and pump bench gave 7.68 ps of offset and 3 errors of the wrong
sign at slow_cold, 7.07 ps and 3 at fast_hot_low, 5.77 ps and 1 at slow_bcs, and 2.18 ps and none at fast_wcs.
The pump's DC rows were met at every crossing (source 160.1 to 188.9 uA, sink 161.8 to 185.9 uA, mismatch at
most 2.3 %). The level shifts' MOS sinks compressed the switch gate swing by an amount that followed temperature,
so source pulses came out wider when cold and narrower when hot. npn13G2 shift sinks mended it (design notes,
pulse balance at the crossings).

Line at the crossings
---------------------

The line locks over the whole clock range with overlapping bands at every crossing. Beta leaves its 0.225 to
0.275 band by up to 0.004 at three crossings, and the lag is over its row wherever the transistors are hot and
the supply low (fast_hot_low, slow_bcs), as at the slow corner. Both are listed in ``signoff/pending``.

Every figure is from the schematic.
