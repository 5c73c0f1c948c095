Datasheet
=========

wanderproof-lane-dll is the eight-phase receive clock of a four-lane quarter-rate receiver on IHP SG13G2. It takes
a forwarded clock of 1.5 to 2.0 GHz (6 to 8 Gb/s) and gives you eight CML phases 45 degrees apart (62.5 ps at
2.0 GHz, 83.3 ps at 1.5 GHz) and four CML lane clocks. A delay-locked loop sets four differential npn13G2 CML
stages to half a clock period. Each lane has a 4-bit interpolator that steers tail current between two adjacent
phases, so a lane clock can be placed on any of 128 codes a turn, one LSB being T/128 (3.9 ps at 2.0 GHz).

The line's tail current comes in four geometric bands. When temperature drift takes the control voltage
``vctrl`` to the edge of its window, the controller moves to the next band and presets ``vctrl`` so that the tail
current, and with it every phase, stays where it was. The loop model holds lock through a temperature ramp from
-40 to 125 C, and the hop bench on transistors finds no glitch on any phase through a hop (Results).

The IP is delivered as two blocks, which you connect as the port tables below show:

- ``dll_top``, the analog top level on vcml (2.5 V) and vdd (1.2 V), in hand-written SPICE (``spice/``) with the
  delay line drawn by ``layout/delay_line.py``
- ``dll_ctrl``, the controller on vdd, in SystemVerilog (``rtl/``) and taken to a routed block by the kit's
  OpenROAD flow

Block diagram
-------------

::

    ck_p/n -> clk_rx -> rx -> [stage0] -> tap0 -> [stage1] -> tap1 -> ... -> [stage4] -> tap4 -> [stage5, dummy]
                        |      delay_line, tail current I_band(band) * (1 - beta * x(vctrl))
      phase_buf b0..b3 on tap0..tap3 -> ph0..ph3 -> pi_input x4 -> pi x4 -> lane_ck[3:0]   phase_buf b4 on tap4
      b0 (ref) ------------------------> pd <------------------------------------------ b4 (fb, inverted)
                                          | late/early           order_ok (b2 sampled on b0 falling)
                                     charge_pump -> vctrl (1 pF) <- vc_window (ladder, comparators, preset)
                                                      |                    | cmp_hi, cmp_lo
                                                  tail_bias <- band[1:0] -- dll_ctrl <- clk_ctrl
      rx -> bd -> div2_cml x3 -> cml2cmos -> div2_cmos -> clk_ctrl (f/16) ; clk_monitor -> clock_lost

The phase detector compares the rising edge of tap 0 (through ``b0``) with the falling edge of tap 4 (through
``b4``), so in lock the line's delay is half a period and tap k lies 45 k degrees after tap 0. The four taps and
their complements are the eight phases. Tap 0 is driven by a stage of the line's own design and tap 4 carries a
dummy stage, so that every tap sees the same drive and load.

The control window runs from V_lo = 0.50 V to V_hi = 0.70 V at vdd = 1.2 V. Both ends, and the presets, are fixed
fractions of vdd taken from one ladder, and the position in the window is x = (vctrl - V_lo) / (V_hi - V_lo).
Within a band the tail current is I_band (1 - beta x) with beta near 0.25, so a higher ``vctrl`` gives more delay.

Operation
---------

Hold ``rst_n`` low for at least 12 us after power-up, because the pump's balance servos settle over that time. A
cold start before then does not correct its phase error, and lock can be declared with the phase off. After a 2 ns
supply ramp the pump's steering gates come within 5 mV of their settled levels 7.2 to 7.7 us later at tt, slow
and fast (a power-up run of the pump, window and bias with the detector idle, on commit 1c82206), and 12 us
leaves half again as much.

After ``rst_n`` is released, ``dll_ctrl`` makes a cold start on the 16th ``clk_ctrl`` edge. It selects band 0 (the
least delay), presets ``vctrl`` to V_lo and enables the detector. The loop raises ``vctrl``, and each time it
reaches V_hi the controller hops up one band. Lock is declared, and ``lock`` rises, once ``vctrl`` has stayed
inside the window with the phase order correct for LOCK_COUNT ``clk_ctrl`` cycles (32 after reset, 512 reference
cycles).

In lock the controller follows drift with the same hops, up when ``vctrl`` reaches V_hi and down when it reaches
V_lo, and ``lock`` stays high through a hop. It drops ``lock`` and sets the sticky ``lol`` on a harmonic lock (the
phase-order sampler ``order_ok`` low), on ``vctrl`` left outside the window after a hop, on the stuck rule and
when the forwarded clock stops. After three failed starts it raises ``cal_fail`` and waits for a restart. Every
rule, and the cases that test it, are in the controller guide (Controller, sections Start-up and band search to
Failed starts).

You place a lane clock by writing its PI_CODE register. The lane moves one code a ``clk_ctrl`` cycle toward the
written code, the shorter way round the turn, so that each step moves one current unit, and it can be moved
while the clock runs. Code c puts the lane nominally 360 c / 128 degrees after ``ph0``. A move of 64 codes takes
at most 68 ``clk_ctrl`` cycles (544 ns at 2.0 GHz).

Ports
-----

``dll_top`` has these ports. The control lines of the interpolators and the loop are driven by ``dll_ctrl``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ck_p``, ``ck_n``
     - in
     - forwarded clock, CML, 100 ohm differential (50 ohm from each pin to vcml)
   * - ``ph0_p`` to ``ph3_p``, ``ph0_n`` to ``ph3_n``
     - out
     - the eight phases, CML: ``phk_p`` at 45 k degrees and ``phk_n`` at 45 k + 180 degrees
   * - ``lane0_p`` to ``lane3_p``, ``lane0_n`` to ``lane3_n``
     - out
     - lane clocks, CML
   * - ``iref``
     - in
     - 50 uA bias current, into the pin
   * - ``band0``, ``band1``, ``pd_en``, ``pd_hold``, ``preset_up``, ``preset_dn``
     - in
     - from ``dll_ctrl``, 1.2 V CMOS. The band is Gray-coded (00, 01, 11, 10 for bands 0 to 3, ``band1`` the high
       bit).
   * - ``p<lane>_even0`` to ``p<lane>_even3``, ``p<lane>_odd0`` to ``p<lane>_odd3``, ``p<lane>_weight0`` to
       ``p<lane>_weight15``
     - in
     - from ``dll_ctrl`` (``pi_even<lane>``, ``pi_odd<lane>``, ``pi_weight<lane>``), 1.2 V CMOS: each lane's
       one-hot selects and thermometer weights
   * - ``rst_n``
     - in
     - reset of the divider chain, active low, 1.2 V CMOS, on the same net as the ``rst_n`` of ``dll_ctrl``, held
       low for at least 12 us after power-up (Operation)
   * - ``cmp_hi``, ``cmp_lo``, ``order_ok``, ``clock_lost``, ``clk_ctrl``
     - out
     - to ``dll_ctrl``, 1.2 V CMOS
   * - ``vctrl``, ``nbias``
     - out
     - the loop's control voltage and the bias of the fixed tails, for test only. Leave them open, since a load on
       ``vctrl`` adds to the 1 pF integrator and a load on ``nbias`` moves every fixed tail current.
   * - ``vcml``, ``vdd``, ``vss``
     - supply
     - 2.5 V CML, 1.2 V core, ground

``dll_ctrl`` has these ports besides those that face ``dll_top``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released synchronously in both clock domains, held low for
       at least 12 us after power-up (Operation)
   * - ``reg_clk``
     - in
     - register port clock, which you supply and which runs while the forwarded clock is absent (at most
       50 MHz)
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write port, synchronous to ``reg_clk``
   * - ``reg_rdata[7:0]``
     - out
     - contents of ``reg_addr``, combinational from ``reg_clk`` flip-flops
   * - ``lock``, ``cal_fail``
     - out
     - lock and calibration failure, in the ``clk_ctrl`` domain
   * - ``lol``
     - out
     - sticky loss of lock, in the ``reg_clk`` domain

Registers
---------

Write a register by holding ``reg_addr``, ``reg_wdata`` and ``reg_we`` for one ``reg_clk`` edge. Read data follows
``reg_addr`` without a clock. A write is applied on the third ``clk_ctrl`` edge after the ``reg_clk`` edge that
sends it. Bits not listed read 0, and addresses 8 to 15 read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Contents
   * - 0
     - CTRL
     - 0, 1, 2, 3
     - read and write, restart write 1
     - 1, 0, 1, 0
     - enable, restart (reads 0), auto_restart, band_override_enable
   * - 1
     - BAND
     - 1:0
     - write, read
     - 0
     - override value (write), present band (read)
   * - 2
     - STATUS
     - 0 to 5, 7:6
     - read, write 1 to clear bits 1, 3, 4 and 5
     - 0
     - lock, lol, cal_fail, harmonic, stuck, clock_lost, present band
   * - 3
     - LOCK_COUNT
     - 7:0
     - read, write
     - 32
     - cycles in the window that declare lock (0 acts as 1)
   * - 4 to 7
     - PI_CODE0 to PI_CODE3
     - 6:0
     - read, write
     - 0
     - interpolator code of lanes 0 to 3

Clear ``lol`` and the cause bits once the controller has locked, because ``clock_lost`` sets them while the
forwarded clock is absent, after a reset too. band_override_enable is for bring-up. While it is set no hops are
made, and a change of BAND moves the band without a preset, so phases will step. The controller guide gives every
bit and transfer rule (Controller, sections Registers and Register transfers).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - CML supply vcml
     - 2.5 V within 5 % (2.375 to 2.625 V)
   * - core supply vdd
     - 1.2 V within 5 % (1.14 to 1.26 V)
   * - temperature
     - -40 to 125 C
   * - bias current into ``iref``
     - 50 uA
   * - release of ``rst_n``
     - at least 12 us after vcml, vdd and ``iref`` are within range (Operation)
   * - forwarded clock frequency
     - 1.5 to 2.0 GHz
   * - forwarded clock level
     - DC coupled, terminated by 50 ohm from each pin to vcml. The benches drive each pin from 50 ohm whose open
       circuit voltage switches between vcml and vcml - 0.6 V, so each pin swings from vcml to vcml - 0.3 V
       (600 mV peak to peak differential).
   * - forwarded clock edges
     - 30 ps from 10 to 90 % of the open circuit swing
   * - forwarded clock duty cycle
     - 50 %, see Phase spacing and the input duty cycle below
   * - ``reg_clk``
     - at most 50 MHz
   * - controller clock ``clk_ctrl``
     - f/16 of the forwarded clock, 94 to 125 MHz, made inside ``dll_top``

The loop does not start with slow transistors at 125 C, vdd 1.14 V and vcml 2.625 V (Rows not met).

Sign-off judges every row at three corners, each with the kit's models of that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vcml
     - Temperature
     - Resistors, capacitors, npn13G2
   * - tt
     - tt
     - 1.2 V
     - 2.5 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 2.375 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 2.625 V
     - -40 C
     - bcs

Results
-------

The results table is generated by ``tools/datasheet_results.py`` from the values of one sign-off run, and its
first paragraph names that run. Every figure of the benches of the line, loop, hop, start, detector and pump and
of the jitter estimate comes from the extracted delay line and the other blocks' schematics with junction areas
and estimated wire loads, simulated in ngspice 45 with the kit's models. The pump, monitor and interpolator decks
simulate schematics alone. The loop model runs on block figures that its bench measures at the same corner, and
the controller rows come from the RTL in Icarus and from the routed block. signoff labels a row's netlist
"schematic" where any block of its bench is a schematic, and "configured" for a bench that runs no SPICE
netlist.

.. include:: datasheet_results.rst

Rows not met
~~~~~~~~~~~~

The first three rows below are open in ``signoff/pending``, the third under ``project:crossing-monitor``, and the
last is a stretch row that gates nothing.
The figures are those of the runs named, and the results table above gives the figures of its own run.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Run
   * - phase spacing under mismatch (``phase_spacing``)
     - 31.7 ps at 1.5 GHz and 26.4 ps at 2.0 GHz (sample 19), with 48 of the 60 figures over the limit
     - at most 8 ps, untrimmed
     - clean-clone CI run of commit 6b4ce8d, extracted line
   * - model against transistors through a hop (``hop_agreement``)
     - 21.9 % up and 18.9 % down at tt, 25.1 and 23.9 % at fast
     - at most 20 % (own row)
     - clean-clone CI run of commit 6b4ce8d, extracted line
   * - loop start at slow transistors, 125 C, vdd 1.14 V, vcml 2.625 V
     - fails: the divider chain gives no ``clk_ctrl``, so the loop does not start; the detector's start-up and the
       interpolator fail there too
     - the specification's main function at every crossing of supply and temperature
     - crossings run of commit 1c82206
   * - random jitter (``random_jitter``, stretch)
     - 462 to 943 fs at tt, 540 to 935 fs at slow, 444 to 1101 fs at fast, an estimate
     - at most 300 fs (stretch, gates nothing)
     - clean-clone CI run of commit 6b4ce8d, extracted line

The spacing error under mismatch comes from the duty skew of each line stage and phase buffer (4.6 to 5.4 ps rms a
stage, 6.5 to 9.1 ps rms a buffer), which moves each tap's rising and falling phases apart. The kit draws npn13G2
mismatch per device instance whatever its size, so only more devices in parallel average it. Four devices a side in
every line and buffer pair, on netlist variants of the extracted line, brought the worst sample to 10.8 ps, and 8
ps needs a redrawn line (design notes, phase spacing). Outside sign-off, the crossings run finds the line's beta
just under its own row at one crossing (0.221 at slow transistors with fast passives), and failures of the
detector's start-up at two crossings with vcml at 2.625 V, of the divider chain that makes ``clk_ctrl`` and the
interpolator at slow and hot with vdd at 1.14 V and vcml at 2.625 V, where the loop does not start, and of the
pump's source current, 0.47 uA over its row at fast and hot with both supplies high. The crossings page gives those
runs (Crossings of the corners).

Band plan
---------

The tuning bench (``benches/tuning.py``) measures the line's delay at seven control voltages in every band, each
point with the clock at twice its delay as in lock. The points lie at the two ends of the window, at a quarter, a
half and three quarters of it, and a fifth of the window beyond each end. The band plan below comes from the
same runs, from the delays at the window's ends, as the line bench reads it. Every figure here comes from the
tuning bench's runs at tt, slow and fast on commit 1c82206, with the extracted line and the other blocks'
schematics.

Every corner covers 1.5 to 2.0 GHz. The smallest overlap of two adjacent bands is 11.2 % (bands 0 and 1 at slow),
against the 10 % that the specification requires. Note that the results table comes from its own run, whose line
rows can differ from this plan by the change of the circuits between the two commits.

.. include:: datasheet_bands.rst

.. figure:: images/tuning_curves.png

   Line delay in lock against ``vctrl`` in each band at tt, slow and fast, from the tuning bench's runs on commit
   1c82206 with the extracted line (``make tuning``, ``tools/plot_tuning.py``). The right axis gives the clock at
   which the line locks at that delay.

Lock
----

The loop bench closes the loop on transistors at every corner and at 1.5 and 2.0 GHz. Each run starts in the band
that the bench picks, with ``vctrl`` preset for a first phase error of at least 40 ps, and runs until the error
has stayed within 15 ps for at least 100 reference cycles. In the run below, at tt and 2.0 GHz on commit ab42d17
with the extracted line and the other blocks' schematics, the loop starts in band 1 at -48.4 ps and settles to a
static phase error of 0.24 ps, and the last 115 of its 140 measured cycles lie within 15 ps.

.. figure:: images/lock_transient.png

   Phase error at the detector and ``vctrl`` against time in the loop bench's settling run at tt and 2.0 GHz on
   commit 1c82206, with the extracted line and the other blocks' schematics (``make lock-plot``,
   ``tools/plot_lock.py``). The shaded band is the 15 ps within which the run must hold.

Power
-----

The power bench (``benches/power.py``) runs the whole IP with its four interpolators at tt and 2.0 GHz from the
lock point of the loop bench's settling run, as the loop bench's own in-lock run does, with every block instance
on supply sources of its own. Each block's power is its mean current over the last 10 of 24 cycles times its
supply. The lanes sit at codes 5, 37, 70 and 103. The controller is RTL and is not in the run, and the bench's
50 uA ``iref`` source is counted apart.

The table and the plot come from the power bench's run on commit 1c82206, started from the loop bench's run on
the same commit shown above, with the extracted line and the other blocks' schematics. The power bench checks the sum over the blocks against the
loop bench's power row of the same in-lock point, as the paragraph above the table gives. The total lies within
the specification's 160 mW but above the 119.5 mW that the budget lines add up to. The detector (12.95 mW against
10 mW) and the pump, window and bias (11.25 mW against 2.5 mW) exceed their lines, and 14.95 mW of the
total is the current that vcml sends through the receiver's termination into the clock source.

.. include:: datasheet_power.rst

.. figure:: images/power_by_block.png

   Power by block against the budget at tt and 2.0 GHz in lock, from the power bench's run on commit 1c82206 with
   the extracted line and the other blocks' schematics (``make power``, ``tools/plot_power.py``).

Phase spacing and the input duty cycle
--------------------------------------

The line is locked on one pair of edges, tap 0 rising against tap 4 falling, so a duty error of the forwarded
clock moves the four inverted phases as a group. If every stage passed the duty of tap 0 unchanged, the gap from
135 to 180 degrees would be T (1.75 d - 0.75) at duty d, and each percent of duty error would move it by 8.75 ps
at 2.0 GHz. The CML stages shorten the shorter half cycle further at each tap, so the measured gap moves about
15 ps for each percent between 48 and 52 %. The IP has no duty-cycle corrector, and you must hold the forwarded
clock's duty within the range that your receiver's spacing allows.

The figures below come from the loop bench at tt and 2.0 GHz on commit d5e621e, with the extracted line, one run a
duty (Duty cycle of the forwarded clock, section Results).

.. list-table::
   :header-rows: 1

   * - Duty at the pins
     - 45 %
     - 48 %
     - 50 %
     - 52 %
     - 55 %
   * - lock
     - no
     - yes
     - yes
     - yes
     - yes
   * - static phase error
     -
     - -0.21 ps
     - -0.40 ps
     - +0.49 ps
     - +0.35 ps
   * - gap 135 to 180 degrees
     -
     - 27.4 ps
     - 61.9 ps
     - 87.6 ps
     - 121.0 ps
   * - spacing error
     -
     - 35.1 ps
     - 0.64 ps
     - 25.1 ps
     - 58.5 ps

Only 50 % keeps the spacing within the 8 ps that the specification allows. Taken linearly between the runs, the
spacing stays within 8 ps from about 49.6 to 50.6 % duty at the pins. At 45 % the short half cycle collapses along
the line and the loop does not lock.

Interpolators
-------------

The DNL, INL and code-step rows of the results table come from the interpolator decks on the schematic. For the
DNL and INL, four lanes each walk a quarter turn at one code every three cycles. For the code steps, a lane steps
one code up and down at every octant boundary and at two codes inside an octant, with the clock running. In the
interpolator bench's run at tt on commit c2c5b1f the largest DNL over a turn is 0.153 LSB at 1.5 GHz and
0.121 LSB at 2.0 GHz, and the largest INL 0.429 and 0.288 LSB.

.. figure:: images/pi_linearity.png

   DNL and INL of every code step over a turn at tt, from the interpolator bench's run on commit c2c5b1f on the
   schematic (``make pi pi-plot``, ``tools/plot_pi_linearity.py``). The grey lines mark the octant boundaries.

A step of one code moves one current unit. In the plot below the lane lies within half an LSB of its new phase
from the first cycle after the step, while the binary-weighted lane that it replaced, which moved many units at
once at an octant boundary, took five cycles.

.. figure:: images/pi_step.png

   One lane's phase through a step from code 16 to 15 at tt and 2.0 GHz on the schematic, for the binary-weighted
   lane of commit e553454 and the even and odd selectors of commit c2c5b1f (``tools/plot_pi_step.py``).

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter bench estimates
the random jitter from simulated sensitivities (charge kicks at the receiver, a line stage, a phase buffer and
the lane) and from each block's ``.noise`` at the lock point, at 2.0 GHz. Every jitter figure is such an
estimate. The worst phase is phase 3, at 943 fs rms at tt, 935 fs at slow and 1101 fs at fast in the clean-clone
CI run of commit 6b4ce8d, against the stretch row's 300 fs, and the tail bias and the line's replica loop give 49
to 78 % of its variance. The method, its results by phase and what it leaves out
are on the jitter page (Random jitter).

.. figure:: images/jitter_by_source.png

   Estimated jitter of each source at phase 3, split by device kind and flicker noise, from the jitter bench's
   runs at tt, slow and fast on commit 129bff6 with the extracted line, which gave the CI run's figures to the
   last digit (``tools/plot_jitter.py``).

Layout
------

The delay line is drawn from the kit's PCells by ``layout/delay_line.py``. The six stages stand in one row at a
12 um pitch, the tail transistors in a row under them with the mirror's diode in the middle and the cascode
bias below it, and the replica beside the dummy stage. ``signoff/delay_line.toml`` judges the drawn line alone (DRC in the kit's deck, LVS, and
its delay on the extraction). The other blocks are not drawn yet.

.. figure:: images/delay_line_layout.png

   The drawn delay line, from the GDS that ``layout/delay_line.py`` writes (``make layout``), as drawn since commit
   1c82206 (``make layout-image``, ``tools/plot_layout.py``).

Making this datasheet again
---------------------------

The results table, the band plan and the power table are generated files, and each names the run it comes from.
After a sign-off run, you regenerate them with:

.. code-block:: sh

   make datasheet-results SPEC=build/signoff/dll/spec RUN_NAME="the CI run of commit 1234567"
   make tuning
   make power
   make lock-plot RUN_NAME="commit 1234567"
   make pi pi-plot RUN_NAME="commit 1234567"

``make datasheet-results`` writes ``doc/datasheet_results.rst`` and refuses a run that lacks a row, unless you
add ``PARTIAL=1``, which shows each cell that the run does not fill as missing. ``make tuning`` runs the tuning
bench at tt, slow and fast, one corner after the other, and draws the curves and the band plan.
``make power`` runs the loop bench at tt and 2.0 GHz where its run is not in ``build/benches``, then the power
bench. ``make lock-plot`` draws the lock transient from that loop run, and ``make pi-plot`` the interpolator's
DNL and INL from the interpolator bench's run. Give each plot the commit that its run was made on. None of them is
part of ``make check``.
