Controller
==========

The controller ``dll_ctrl`` starts the delay line, searches the four tail-current bands, declares and watches lock,
and follows temperature drift with band hops. It is synthesisable SystemVerilog in ``rtl/`` (``dll_ctrl.sv`` and
its small synchronizer, transfer and decode modules). The start-up and tracking logic runs on ``clk_ctrl``, f/16 of
the forwarded clock (94 to 125 MHz). The register port runs on ``reg_clk``, which the host supplies and which keeps
running while the forwarded clock is absent (25 MHz, say). The flow closes ``clk_ctrl`` at 7.0 ns with 0.5 ns of
uncertainty, so the logic still works, and rejects the clock, up to about 2.3 GHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk_ctrl``
     - in
     - controller clock, f/16 of the forwarded clock
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released synchronously in both clock domains
   * - ``clock_lost``
     - in
     - from ``clk_monitor``, asynchronous, high while the forwarded clock is absent (``clk_ctrl`` stops then)
   * - ``cmp_hi``, ``cmp_lo``
     - in
     - ``vctrl`` above V_hi or below V_lo, sampled on ``clk_ctrl`` in ``vc_window``
   * - ``order_ok``
     - in
     - phase-order sampler, asynchronous to ``clk_ctrl`` (two-flop synchronizer inside)
   * - ``band[1:0]``
     - out
     - tail-current band, 0 is the fastest (least delay), Gray-coded (00, 01, 11, 10 for bands 0 to 3) so that a
       hop moves one bit
   * - ``preset_up``, ``preset_dn``
     - out
     - ``vctrl`` preset strobes of one cycle: ``preset_up`` alone presets V_up (x = 0.15), ``preset_dn`` alone
       V_dn (x = 0.88), both together V_lo (x = 0) for a cold start
   * - ``pd_en``
     - out
     - phase detector enable
   * - ``pd_hold``
     - out
     - holds the pump's switches, high in exactly the cycle of a preset strobe
   * - ``pi_even0`` to ``pi_even3[3:0]``
     - out
     - even-bus phase select of each lane, one-hot, bit i for 90 i degrees
   * - ``pi_odd0`` to ``pi_odd3[3:0]``
     - out
     - odd-bus phase select of each lane, one-hot, bit i for 45 + 90 i degrees
   * - ``pi_weight0`` to ``pi_weight3[15:0]``
     - out
     - interpolator units of each lane, bit j high puts unit j on the odd bus
   * - ``lock``, ``cal_fail``
     - out
     - lock and calibration failure, in the ``clk_ctrl`` domain
   * - ``lol``
     - out
     - sticky loss of lock, in the ``reg_clk`` domain
   * - ``reg_clk``
     - in
     - register port clock
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write port, synchronous to ``reg_clk``
   * - ``reg_rdata[7:0]``
     - out
     - contents of ``reg_addr``, combinational from ``reg_clk``-domain flip-flops

Start-up and band search
------------------------

On the 16th ``clk_ctrl`` edge after ``rst_n`` rises (at least 12 us after power-up, see the datasheet's Operation),
the controller makes a cold start. It sets band 0, strobes ``preset_up`` and ``preset_dn`` together for one cycle
to preset ``vctrl`` to V_lo (minimum delay), and raises ``pd_hold`` in that cycle with ``pd_en`` low. ``pd_en``
rises on the next edge and stays high while the controller runs. From band 0 the loop raises ``vctrl`` until
``cmp_hi`` is set.

``cmp_hi`` and ``cmp_lo`` are captured in flip-flops of the controller on every edge, and every decision uses the
captured values. When ``cmp_hi`` has been captured on two successive edges, the controller hops up one band, strobes
``preset_up`` and holds the pump for that cycle. When ``cmp_lo`` has been captured on two successive edges it hops down with
``preset_dn``. After a hop, and after the cold start, the controller waits 8 cycles before it decides again. There
is no hop above band 3 or below band 0.

Lock is declared after LOCK_COUNT successive cycles (32 after reset) with neither ``cmp_hi`` nor ``cmp_lo`` set and
``order_ok`` high. A hop restarts the count. Lock clears the count of failed starts.

Tracking
--------

In lock the controller follows drift with the same hops and the same wait. A hop in lock keeps ``lock`` high. Hops
in lock are not counted against the start rules below.

After a hop in lock, ``vctrl`` must come back inside the window. If it is still outside on each of the 16 cycles
after the post-hop wait, lock is lost. No hop is made during these 16 cycles.

Loss of lock
------------

Lock is lost, ``lock`` falls and ``lol`` is set, when one of these events occurs in lock:

- ``order_ok`` is seen low (a harmonic or false lock)
- ``vctrl`` stays outside the window after a hop, as above
- the stuck rule fires, which is ``cmp_hi`` in band 3 or ``cmp_lo`` in band 0 for 64 successive cycles
- ``clock_lost`` is high

After a loss the controller makes a cold start at once if ``auto_restart`` is set. If it is clear, the controller
keeps ``pd_en`` on, makes no more hops and waits for a restart.

``clock_lost`` clears ``lock`` and ``pd_en`` asynchronously and holds the start-up and tracking state in reset, and
``band`` goes to 0. The configuration registers, the register transfers and the lane lines are not reset, so
the interpolator codes hold through a clock gap and a write is never replayed when the clock returns. The cold start
comes on the 16th ``clk_ctrl`` edge after ``clock_lost`` falls.

Every loss event sets a flag asynchronously, and the flag holds until the ``reg_clk`` domain has captured it, so a
loss shorter than a ``reg_clk`` period still sets ``lol``. An event reaches ``lol`` and STATUS within three
``reg_clk`` cycles. ``lol`` and the cause bits stay set until you clear them. Note that ``clock_lost`` sets them
whenever it is high, in lock or not, so they are set after a reset with the forwarded clock absent. Clear them once
the controller has locked.

Failed starts
-------------

Before lock, each of these counts as a failed start:

- a hop up, a hop down and a hop up again
- a seventh hop, which is not made
- the stuck rule
- a harmonic lock, in which ``vctrl`` has stayed inside the window for LOCK_COUNT cycles while ``order_ok`` is low

After a failed start the controller makes a cold start. After three failed starts in a row it raises ``cal_fail``
and stops. ``pd_en`` stays on and no more hops are made until you write restart. A gap between bands (beta 15 %
low, say) therefore ends in ``cal_fail`` and not in an endless hop. Failed starts do not set ``lol``.

Registers
---------

Write a register by holding ``reg_addr``, ``reg_wdata`` and ``reg_we`` for one ``reg_clk`` edge. Read data follows
``reg_addr`` without a clock. Addresses 8 to 15 read 0, and writes to them are ignored.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - access
     - reset
     - contents
   * - 0
     - CTRL
     - 0
     - read, write
     - 1
     - enable
   * -
     -
     - 1
     - write 1
     - 0
     - restart, reads 0
   * -
     -
     - 2
     - read, write
     - 1
     - auto_restart
   * -
     -
     - 3
     - read, write
     - 0
     - band_override_enable
   * - 1
     - BAND
     - 1:0
     - write
     - 0
     - override value
   * -
     -
     - 1:0
     - read
     - 0
     - present band
   * - 2
     - STATUS
     - 0
     - read
     - 0
     - lock
   * -
     -
     - 1
     - read, write 1 to clear
     - 0
     - lol
   * -
     -
     - 2
     - read
     - 0
     - cal_fail
   * -
     -
     - 3
     - read, write 1 to clear
     - 0
     - harmonic, lock lost on ``order_ok``
   * -
     -
     - 4
     - read, write 1 to clear
     - 0
     - stuck, lock lost on the stuck rule
   * -
     -
     - 5
     - read, write 1 to clear
     - 0
     - clock_lost, ``clock_lost`` seen high
   * -
     -
     - 7:6
     - read
     - 0
     - present band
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

Bits not listed read 0. A loss through the window check after a hop sets ``lol`` alone. An event in the same cycle
as a write that clears its bit leaves the bit set.

Writing restart clears ``cal_fail`` and the count of failed starts and, while enable is set, makes a cold start at
once. Clearing enable stops the controller. ``pd_en`` and ``lock`` fall, ``cal_fail`` clears and ``lol`` is not set.
Setting enable again makes a cold start on the 14th ``clk_ctrl`` edge after the write is applied.

band_override_enable is for bring-up. While it is set, ``band`` follows the BAND register, no hops are made, and the
stuck and window rules are off. Lock is still declared and lost on ``order_ok``. A change of BAND moves the band
without a preset and with the pump running, so phases will step.

Register transfers
------------------

Each register is held in ``reg_clk`` flip-flops and passed to ``clk_ctrl`` with a request toggle and an
acknowledge, each through a two-flop synchronizer. The whole word is applied on one ``clk_ctrl`` edge, so a lane's
written code moves from the old value to the new one and never through another. The lane then slews to it, as Lane
lines describes. A write is applied on the third ``clk_ctrl`` edge after the ``reg_clk`` edge that sends it, one
``reg_clk`` cycle after the write.

A register written while its last transfer is still unacknowledged is sent again once the acknowledge returns.
Writes in successive ``reg_clk`` cycles to different registers are therefore all applied, and two writes in
successive cycles to one register are both applied in order. Of three or more writes to one register before the
acknowledge returns, the first and the last are applied. Writes made while ``clk_ctrl`` is stopped are applied
once it runs again. A restart written in CTRL is kept until a transfer carries it, so a later CTRL write can't
cancel it.

Status returns to ``reg_clk`` through two-flop synchronizers. The band is taken only when two samples agree, so a
read never shows a value the band never had.

Lane lines
----------

Each lane interpolator mixes an even bus and an odd bus with 16 equal current units. ``pi_even`` picks the phase of
the even bus (0, 90, 180 or 270 degrees) and ``pi_odd`` that of the odd bus (45, 135, 225 or 315 degrees). Unit j is
on the odd bus while bit j of ``pi_weight`` is high and on the even bus otherwise.

Each lane has a present code c (0 to 127 over one turn), which the controller decodes in a ``pi_decode`` block.
The octant k is c divided by 16, and the fine code f is c modulo 16. The odd bus carries w units, with w = f in even
octants and w = 16 - f in odd octants, and bits 0 to w - 1 of ``pi_weight`` are high.

.. list-table::
   :header-rows: 1

   * - octant k
     - codes
     - ``pi_even`` bit (phase)
     - ``pi_odd`` bit (phase)
     - units on the odd bus
   * - 0
     - 0 to 15
     - 0 (0 degrees)
     - 0 (45 degrees)
     - f
   * - 1
     - 16 to 31
     - 1 (90 degrees)
     - 0 (45 degrees)
     - 16 - f
   * - 2
     - 32 to 47
     - 1 (90 degrees)
     - 1 (135 degrees)
     - f
   * - 3
     - 48 to 63
     - 2 (180 degrees)
     - 1 (135 degrees)
     - 16 - f
   * - 4
     - 64 to 79
     - 2 (180 degrees)
     - 2 (225 degrees)
     - f
   * - 5
     - 80 to 95
     - 3 (270 degrees)
     - 2 (225 degrees)
     - 16 - f
   * - 6
     - 96 to 111
     - 3 (270 degrees)
     - 3 (315 degrees)
     - f
   * - 7
     - 112 to 127
     - 0 (0 degrees)
     - 3 (315 degrees)
     - 16 - f

A step of one code, including 127 to 0, therefore moves exactly one unit, and the table's selects change only at
an octant boundary, where one bus carries no unit.

The interpolator is safe only for steps of one code. A jump switches a select while its bus carries most of the
current, the bus collapses while the old and new selects cross, and the newly selected switch sees a Vce of 1.75 V
against its 1.6 V rating. The present code therefore slews to the written code, the value of the lane's PI_CODE
register. It steps toward it one code at a time, the shorter way round the turn (127 to 0 is a step up), and it
holds once the two are equal. A distance of 64 codes, the same either way, is taken upward. A write of the
present code changes nothing, and a write during a slew turns the lane toward the new code from where it is.

A select must also never move on the same edge as a weight line. If it does at an octant boundary (16 to 15, say),
the unit that returns to the bus lands on the old phase while the select is still switching, and the lane is thrown
by nearly 3 LSB. Each lane therefore holds its two selects as state of their own, apart from its present code:

- A bus left without units keeps its select. The even select does not move on the step from 15 to 16, nor the
  odd select on the step from 31 to 32.
- When the next code puts units on a bus whose select is not the one the table gives for that code, the select
  moves first, alone, on one edge. The present code and ``pi_weight`` hold on that edge, and the bus still carries
  no unit.
- On the next edge the weight step follows, with both selects held. It moves a single weight line.

So each edge moves either nothing, one select (one line falls and one rises on a bus without units), or one weight
line. On a sweep up through 16 the lane steps from 15 to 16 with the selects of octant 0, moves ``pi_even`` from
bit 0 to bit 1 on the next edge, and steps to 17 on the edge after. A lane that has arrived shows the selects of
the table, except at a multiple of 16, where the select of the bus without units may still be that of the octant
the lane came from.

The present code, the two selects and every lane line are ``clk_ctrl`` flip-flops, reset with the register
transfers to code 0 (both selects at bit 0, no unit on the odd bus). The first move comes one edge after the write
is applied, on the fourth ``clk_ctrl`` edge after the ``reg_clk`` edge that sends the write. A change of n codes
takes n cycles, plus one at each octant boundary where a select moves first. The longest, 64 codes, passes four
boundaries and takes at most 68 ``clk_ctrl`` cycles, 544 ns at 2.0 GHz and 725 ns at 1.5 GHz. All lines of a
move change on one edge, so no decode glitch reaches the interpolator when several code bits change at once. A
PI_CODE read returns the written code at once, whether or not the lane has reached it.

Verification
------------

You can run the lint and synthesis checks from the project's root:

.. code-block:: sh

   verilator --lint-only -Wall --top-module dll_ctrl rtl/*.sv
   yosys -p "read_slang rtl/*.sv; hierarchy -top dll_ctrl; proc; check -assert"

The lint needs no waiver comment. The transfer outputs that are left open are named ``unused_*``, which Verilator's
default ``-unused-regexp`` leaves out of its unused-signal check. The logic bench, ``python3 benches/logic.py``,
builds the RTL in Icarus 13 and runs cocotb cases in which ``dll_ctrl`` is closed around the loop model in
``dll/model.py``, one ``clk_ctrl`` cycle (16 reference cycles) a step. The loop, the port checks and the reset and
clock start-up are in ``benches/logic/closed_loop.py``, which the model bench's lock, cold-start and ramp runs
(``benches/logic/model_runs.py``) use as well, so a change to the RTL moves the model's rows. Each output of a cycle drives the stand-in, whose comparator and order outputs are what
the next edge sees. The bench writes its build and results to ``build/logic/`` (or ``$SIGNOFF_DIR``), prints every
case with pass or fail and the misses, and ends with ``failures``, ``cases`` and ``reset_unknowns``. It exits
non-zero only if the simulation could not be built or run. ``--case NAME`` runs one case.

Every case also checks the port rules on every cycle. ``pd_hold`` must be high exactly when a preset strobe is, a
strobe must last one cycle, and with ``pd_en`` high the band may move only with its preset (up one with
``preset_up``, down one with ``preset_dn``, to 0 with both) except while the band override is on. A hop must move
exactly one bit of the band bus. Each lane's lines must be the levels of a lane state (its present code and two
one-hot selects), and each cycle that state must move as the step of ``dll/pi_code.py`` gives it toward the written
code of the cycle before. Either nothing moves once the lane has arrived, or one select moves alone on a bus without
units, or the present code takes one step toward the written code with a single weight line and the selects held.
Every wait is a bounded count of cycles.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - ``reset_state``: reset held with every input driven and both clocks running
     - no output bit X or Z in reset or after it (counted as ``reset_unknowns``), and every lane on the lines of
       code 0
   * - ``reset_release_phases``: ``rst_n`` released at eight phases of both clocks
     - cold start on the 16th edge and ``pd_en`` high every time
   * - ``cold_start_1g5``, ``cold_start_2g0``
     - lock in band 2 at 1.5 GHz and band 1 at 2.0 GHz within 800 cycles, held 300 cycles within 15 ps
   * - ``drift_ramp``: 1.5 GHz in lock, 27 C down to -20 C and up to 40 C
     - a hop up and a hop down in lock, ``lock`` stays high, ``lol`` stays low
   * - ``order_ok_drop``: ``order_ok`` low for four cycles in lock, with and without auto_restart
     - ``lol`` and harmonic set, a cold start only with auto_restart, then lock
   * - ``stuck_in_lock``: the lock point pushed below band 0 by a hot ramp
     - ``lol`` and stuck set
   * - ``stuck_below_range``: 1.0 GHz, beyond band 3
     - ``cal_fail`` after three cold starts, no preset after it
   * - ``cal_fail_band_gap``: beta 15 % low at 1.5 GHz
     - ``cal_fail`` within 3000 cycles, no lock, no preset after it, restart clears it
   * - ``harmonic_start``: ``order_ok`` low from the start
     - ``cal_fail`` after three cold starts, ``lol`` clear
   * - ``window_loss``: ``vctrl`` held above V_hi in lock
     - one hop up, lock lost after the window check, ``lol`` alone set
   * - ``enable_and_override``
     - enable 0 stops the controller without ``lol``, the band follows BAND with no hop
   * - ``clock_gap_odd_writes``, ``clock_gap_even_writes``: a clock gap of 100 ns after three or four writes
     - codes and registers unchanged, no write replayed, cold start on the 16th edge
   * - ``successive_writes``: six writes in six ``reg_clk`` cycles, two of them to LOCK_COUNT
     - every write applied once
   * - ``writes_without_clock``: five writes while ``clk_ctrl`` is stopped
     - every write applied once when the clock returns
   * - ``short_loss_pulse``: ``clock_lost`` high for 12 ns with ``reg_clk`` at 25 MHz
     - ``lol`` set and readable, cleared by a write of 1
   * - ``unrelated_clocks``: ``clk_ctrl`` at 10.666 ns and ``reg_clk`` at 23.9 ns, 48 writes at swept phase
     - each lane's written code the old or the new one in every cycle, no other register changed
   * - ``lane_code_sweep``: codes 1 to 127, 0 and 127 written to lane 2 in turn, then every code down to 0
     - on each of the 256 steps of one code the lines of the state that the step gives, reached in one cycle or,
       at the 14 octant boundaries left inward (seven each way), in two successive cycles with the select first,
       so 270 cycles with a move, and the other lanes held
   * - ``lane_code_jump``: 0 (the present code), 70, 5, 10, 74 and 10 written to lane 1, each once it has arrived,
       then 100 and, 20 steps on, 0
     - no move for 0, then 58 steps down through 127 in 62 cycles, 63 up through 0 in 67, 5 up in 5, 64 up in 68
       and 64 up through 0 in 68, each cycle the state that the step gives with the other lanes held, and a turn
       toward 0 before 100 is reached

The stand-in's ``order_ok`` can be forced low, and the bench holds its ``vctrl`` for the window case. The stuck
case in lock uses a delay temperature coefficient ten times the design's, because with the design's no ramp within
-40 to 125 C reaches a rail in lock. The hop limit (a seventh hop) is not reached by any case.

``tests/test_logic.py`` shows that the checks can fail. In a copy of the RTL made by the test, ``lock`` tied low
must count as a failure, an interpolator output left X must be counted in ``reset_unknowns``, a decode that does
not reflect the units in odd octants must fail the lane sweep, a present code that jumps straight to the written
code must fail ``lane_code_jump`` and, through the per-cycle check, ``unrelated_clocks``, a decode that gives every
code the selects of the table and moves them on the edge of the weight step must fail the lane sweep, and RTL that
does not build must end the bench with a non-zero exit and no counts.

Layout flow
-----------

``flow/`` takes ``dll_ctrl`` from ``rtl/*.sv`` to a routed block on the OpenROAD flow scripts in ``$FLOW_HOME`` and
their stock ihp-sg13g2 platform. ``flow/run.sh`` runs the flow from synthesis (Yosys with ``read_slang``) to the
final report in a work folder, ``build/flow`` unless you name another, and then times the routed block at each
corner in an OpenROAD session of its own. ``make flow`` runs it through the flow bench, which prints the figures,
and ``signoff sim signoff/dll.toml flow --corner tt`` does the same in a sign-off folder. The flow writes nothing
into ``$FLOW_HOME`` or the source tree.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``config.mk``
     - design, sources, corners, floorplan, clock tree, tracks, fill and timing repair
   * - ``dll_ctrl.sdc``
     - clocks, derates, port budgets and the bounds on the clock-domain crossings
   * - ``post_cts.tcl``
     - reads the SDC again on the built tree and repairs timing
   * - ``tracks.tcl``, ``fastroute.tcl``
     - routing tracks on the cells' grid, and the global router's layer adjustment
   * - ``timing.tcl``
     - extraction and timing of the routed block at one corner
   * - ``run.sh``
     - the flow's stages, then ``timing.tcl`` at slow and at fast

Constraints
~~~~~~~~~~~

``clk_ctrl`` is closed at 7.0 ns, below its 8 ns at 2.0 GHz, and ``reg_clk`` at 20 ns (50 MHz), the fastest
``reg_clk`` that the logic bench drives. Both take 0.5 ns of uncertainty for setup and 0.1 ns for hold. A hold check compares launch and capture on one clock edge, where the reference clock's cycle-to-cycle jitter does not act, so only the tree's skew uncertainty is kept there. Every cell
and net delay is derated by 5 % (0.95 early, 1.05 late). Inputs are driven by an ``sg13g2_buf_4``, outputs carry
10 fF, and the fanout is held to 8.

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - budget (ns)
   * - ``cmp_hi``, ``cmp_lo``
     - ``clk_ctrl``
     - input delay 0.2 to 2.0
   * - ``band``, ``preset_up``, ``preset_dn``, ``pd_en``, ``pd_hold``, lane lines, ``lock``, ``cal_fail``
     - ``clk_ctrl``
     - output delay 0 to 2.0
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - ``reg_clk``
     - input delay 1.0 to 8.0
   * - ``reg_rdata``, ``lol``
     - ``reg_clk``
     - output delay 0 to 8.0
   * - ``rst_n``, ``clock_lost``, ``order_ok``
     - none
     - at most 7.0 to the first flip-flop, no hold check

Once the tree is built, the port budgets count from the mean clock arrival at the registers (``at_mean_arrival``
of the sign-off tool's ``sdc.tcl``), so the SDC is read again after clock tree synthesis, and timing is repaired
only then.

Every path between the two clocks ends at one of these, and each is bounded to 7.0 ns with clock latency ignored
and no hold check:

- the first stage of a request synchronizer (``u_request_sync.stage``)
- a transfer's ``q``, which loads the held word only once its request has passed both stages
- the first stage of an acknowledge, status or band synchronizer
- the asynchronous set of a loss catcher's flag

A path between the clocks that ends anywhere else would be timed as a synchronous one between 7 and 20 ns clocks
and fail by nanoseconds, so a new crossing can't pass unseen.

Flow settings
~~~~~~~~~~~~~

The flow repairs at both corners (``CORNERS = slow fast``) with a hold margin of 0.1 ns. With 0.05 ns, the fast
corner's hold slack was 0.042 ns in a trial run before commit b32a3ca. The core is 280.32 by 279.72 um, 20 um
inside the die on every side for the power ring, at a placement density of 0.6. The clock tree has leaves of
8 (``CTS_CLUSTER_SIZE``) and root buffers every 100 um (``CTS_BUF_DISTANCE``), for the cells' fanout limit of 8.
Metal1 to Metal5 have tracks of 0.48 um in x and 0.42 um in y, the global router takes 30 % off every layer, and
the fill uses ``sg13g2_fill_1`` and ``sg13g2_fill_2`` without decap cells.

``timing.tcl`` reads the routed database with one corner's library alone, the slow one (1.08 V, 125 C) with
its extracted RC raised by 11 % or the fast one (1.32 V, -40 C) with its RC lowered by 11 %. It reads the SDC with
its derates and writes ``reports/ihp-sg13g2/dll_ctrl/base/6_timing_slow.rpt`` and ``6_timing_fast.rpt``.

Flow bench
~~~~~~~~~~

``benches/flow.py`` runs ``flow/run.sh`` in ``$SIGNOFF_DIR`` (or ``build/flow``), reads the worst setup and hold
slack of each corner from its timing report and the detailed router's last count of violations from its log, and
runs every case of the logic bench on the synthesised netlist. A missing report or an unread line ends the bench
with a non-zero exit. ``--parse`` reads the last run's reports without running the flow again.

The netlist run takes ``1_2_yosys.v``, the synthesised netlist, with the kit's cell models and no delays. In the
routed netlist the clock reaches the flip-flops through the tree's buffers, which race the data in a simulation
without delays, and in the synthesised one every flip-flop sits on its clock port. The bench renames the netlist's
module and wraps it in a ``dll_ctrl`` that carries the transfers and lane decoders under the names the logic bench
probes, each bit taken from its flip-flop (inverted where a register that resets to 1 was mapped to a flip-flop that
resets to 0). Synthesis removes the unused ``applied`` strobes, so the wrapper rebuilds each from its transfer's
acknowledge flip-flop, which toggles on exactly the edges where ``applied`` is set.

.. list-table::
   :header-rows: 1

   * - figure
     - result
     - limit
   * - ``setup_slack_slow_ns``
     - 0.654 ns
     - at least 0
   * - ``hold_slack_slow_ns``
     - 0.167 ns
     - at least 0
   * - ``setup_slack_fast_ns``
     - 2.629 ns
     - at least 0
   * - ``hold_slack_fast_ns``
     - 0.087 ns
     - at least 0
   * - ``route_violations``
     - 0
     - none
   * - ``gate_failures``, ``gate_cases``
     - 0 of 20
     - none, at least 20 (own rows)
   * - ``gate_reset_unknowns``
     - 0
     - none (own row)

These come from the flow bench on commit b32a3ca, run by ``make flow`` and again by ``signoff sim signoff/dll.toml
flow --corner tt``, which gave the same figures and met every row. The block has 2,688 standard cells with
48,163 um2 of cell area (61 % of the core), 414 of them flip-flops. The worst setup path at the slow corner runs
through a lane decoder, from its present code to a weight line. The bench took 385 s of CPU time and 240 s on 2
cores under ``signoff sim``, 255 s of it in the detailed router.
