Design notes
============

Each note keeps one failure met during the design, its cause and the fix. Figures come from the runs named in
each note.

Loop bring-up on behavioural blocks
-----------------------------------

Behavioural outputs ran away
   The first behavioural CML stages blew up within 3 ns (a capacitor voltage of 1e99 V). The load current was
   written with the wrong sign, so every output node had a negative resistance. The sign of the load term was
   fixed in every behavioural stage.

Floating behavioural nodes
   The operating point of the behavioural core was singular at every output node. Their only DC path was a
   current that scales with the tail current, which is zero during source stepping. A 100 kohm resistor to
   ``vcml`` on each behavioural output fixed it.

Ground of the top netlist
   The first decks connected the core's ``vss`` port to a node named ``vss`` that nothing tied to ground, and
   the operating point failed with a singular matrix at ``vss``. The decks now connect that port to node 0.

Start-up mask and a late preset
   The loop was started with the line 25 ps too slow. The start-up mask arms on the first feedback edge, so it
   paired each feedback edge with the next reference edge, T - 25 ps later. The detector then reported a large
   early error, ``vctrl`` ran up by 0.5 V, and the loop slipped a cycle before it locked. The mask pairs edges
   correctly only while the line is faster than half a period, which is how the controller starts it (band 0 at
   x = 0). The mask has since moved to the reference (see the detector notes), which pairs any start error.

Rating check during the operating point
   The kit models print 'has exceeded' lines with absurd values (Vgs of about 1400 V) while ngspice searches for
   the operating point. A bench that failed on any such line failed healthy circuits. The check now reads only
   the log after the initial transient solution, and a unit test plants a real excess in a transient.

Charge pump
-----------

Pump ignored the detector's lock pulses
   The first pump shifted the CML late and early signals through followers, a resistor ladder, an amplifier
   with high-ohm loads and CMOS inverters. RC corners of 50 to 70 ps inside that chain swallowed the 65 to
   85 ps pulses of lock, so vctrl moved by the same +3.6 mV for a feedback edge 20 ps late and 20 ps early.
   The front end was replaced by emitter followers and a level-shift resistor with a bypass capacitor, which
   drive the steering pairs directly with the CML swing.

Level shift drifted with corner
   A level shift made by a resistor and a fixed current follows vcml, Vbe and the resistor corner by about
   0.2 V, more than the 75 mV that the steering pairs allow. Two slow servos now set the shift currents so that
   the sink pair's common node sits at a quarter of vdd and the source pair's at three quarters.

Servo stuck at its output limit
   The source servo's NMOS input pair saw a 0.9 V input with PMOS mirror loads, so its input device had no
   drain headroom and its output stuck at 0.43 V. Wide input devices in weak inversion and wide mirror devices
   fixed the headroom. A shift sink so wide that it needed a gate below the servo's output range starved the
   other side next, and a narrower sink (37 uA per um) put its gate inside the range.

Source switch leaked in sink mode
   With 32 um source switches the source pair's gates sat near 0.3 V, where the shift sinks lost their
   saturation and the gate swing fell to 0.07 V. The off switch then passed part of the source current into
   vctrl, and the sink current fell from 170 to 158 uA across the window. Wider source switches (64 um) raised
   the gates, and the currents became flat within 0.5 % across the window.

Replica amplifier of the pump lost its dump node
   In the pump sweep at the slow corner the source current fell from 161 to 130 uA as vctrl went down to
   V_lo - 50 mV. The replica amplifier's NMOS input pair had no tail headroom at a 0.43 V input, so the dump
   node fell to the sink pair's common node, the sink dump switch lost its drain voltage, and the sink current
   was drawn from vctrl through the off switch. The idle currents now dump into the rails. Both switches of a
   pair stay saturated, so the common nodes do not move when the current is steered, and the dump node and its
   amplifier were removed.

Pump source current followed temperature
   The source mirror copies an NMOS reference whose drain sits at its gate voltage, while the sink source sits at
   0.3 V, so the two drift apart with temperature. Channel length 2 um on the source mirror and a servo target
   of 0.78 vdd narrowed the spread, but with the 32 um source switches of the next note the source current is
   148 to 159 uA at the slow corner against 169 to 173 uA for the sink, a mismatch of 15 %. At the typical
   corner they agree within 3.6 %. The replica of the next note fixed it.

Source 15 % low at the slow corner
   Besides the mirror's drift, the early servo sat at its rail and its shift sink was in triode, which
   compressed the source switches' gate swing to about 0.2 V, so the off dump leaked 10 to 20 uA. A quarter-size
   replica of both legs, whose switch and dump drains meet at ``source_gate``, now sets the source, and the
   early servo drives a trim mirror that stays saturated. The pump sweep gives 167 to 174 uA source and 170 to
   173 uA sink at the slow corner, 3.3 % apart.

Replica off by drain-induced threshold shift
   With the sink dump draining to vdd, the replica's sink common node sat 38 mV under the pump's, worth 3 % of
   current. Dump loads near the replica's drain voltage fixed it.

Early servo oscillated at the fast corner
   The trim mirror raised the early servo's loop gain about tenfold, and at the fast corner it rang at 50 MHz
   with 90 mV on ``source_common``. A 1 uA tail, a narrow input pair and a 35 um cap_cmim made it stable.

Pulse balance came back with the replica
   A source dump into an NMOS diode sat 0.12 V under vctrl and moved the common node at every steer, so the
   zero-error charge went to -0.8 fC a cycle at tt and changed sign at fast. Two equal PMOS diode dumps,
   symmetric about vdd/2, fixed the node, and early follower pull-downs cut from 500 to 250 uA centred the
   zero-error charge at -0.5, +0.6 and -0.6 fC (tt, slow, fast).

Pump source pulses weaker than sink pulses
   The first closed loop at the typical corner ran vctrl down to 0.35 V and stopped with the feedback 30 ps
   early. A detector and pump bench found the pump sinking 2.5 to 6.5 fC a cycle more than it sourced at zero
   phase error, worth 16 to 37 ps, although the detector's late and early pulses were equal within 2 ps. The
   followers' falling edges were slewed by the shift current alone, and the 64 um source switches loaded their
   level shifters with four times the gate of the sink switches. A 500 uA pull-down on every follower emitter
   and 32 um source switches brought the net charge to 0.03 fC a cycle (0.2 ps).

Pulse balance followed vctrl
   With the dumps at fixed levels (0.57 and 0.63 V) and each switch draining into vctrl, the drain-induced
   threshold shift of the 0.13 um switches moved the steering crossover with vctrl, and the zero-error charge
   went from +0.87 fC a cycle at V_lo to -1.93 fC at V_hi (tt). In the loop at tt this left a static error of
   -7.3 ps near V_hi, where every drift hop happens, while the detector and pump bench, then held at
   mid-window, read 2.8 ps. Both dumps now drain into one node held at vctrl by an NMOS follower whose current
   a small servo sets, and the bench measures at V_lo, mid-window and V_hi, each from its own operating point.
   A follower alone tracked vctrl with a 17 % slope error, and a first servo that trimmed its gate left the
   node 16 to 25 mV low 20 ns after a step.

Early pull-down as a trim
   The 250 uA early pull-downs had balanced the pulses against the old dump levels. With dumps at vctrl the
   slow corner read +0.6 to +0.8 fC at zero error, from off-switch leakage and pulse tails at 125 C, where the
   switch gates swing only about 0.25 V. Switches 1.5 times wider halved the idle leakage, and 1 mA early
   pull-downs (twice the late ones, for twice the gate width) brought the zero-error charge to -0.14 to
   -0.28 fC at every corner and control voltage (offset 0.7 to 1.4 ps).

Pulse balance at the crossings
   At the crossings of the corners the detector and pump missed their offset row, +7.6 ps at slow_cold and
   -7.1 ps at fast_hot_low (5.8 ps at slow_bcs), with one to three errors of the wrong sign. Each level shift
   carries its DC level through a resistor and its edges through a bypass capacitor, and the MOS shift sinks
   passed only 0.77 to 0.88 of the swing at DC against about 0.9 through the capacitor. The source gates sit
   near the sinks' knee when cold (0.25 V) and well above it when hot, so source pulses came out wider cold
   and narrower hot. Ideal sinks gave the same zero-error charge at both crossings. The shift sinks are now
   npn13G2 mirrors, which hold their current down to 0.23 V, with PMOS floors from ``servo_pbias``. That
   uncovered a steady source shortfall, 1.2 fC of it from the drain of the 148/2 um source on
   ``source_common``, so the source and its replica are now half as wide at L = 1 um, and larger early bypass
   capacitors centre the zero-error charge. The offset is now 0.02 to 2.6 ps at tt, slow, fast and all four
   crossings, with no wrong sign (pd_pump bench, schematic).

Pulse balance under device mismatch
   With the kit's mismatch models the detector and pump put far more charge into vctrl at zero phase error than
   without. Over seeds 1 to 12 (tt, 2.0 GHz, mid-window, feedback 10 ps early, on time and 10 ps late, the clock
   buffers matched) the zero-error charge ranged from -29.1 to +20.0 fC a cycle against -0.17 fC without
   mismatch, and the slope of the charge against the error from 0.074 to 0.22 fC/ps, so one seed's loop gain
   fell to 0.45 of nominal on one side. Runs with groups of devices matched in turn put the cause in the pump's
   input followers and its level shifts. The kit draws npn13G2 mismatch per instance whatever Nx, so a single
   follower passes its whole offset into the gate pair, and each shift sink, an npn13G2 mirror, its whole
   current error. Through the 5.5 and 8.2 kohm shift resistors the sinks' errors moved one gate's idle level
   against the other's by up to 194 mV in those seeds.

   Each follower is now four Nx=1 devices in parallel, and each shift has a slow servo that balances its two
   resistor drops. The sink bases are fed from the mirror's diode through 16 kohm each, and a PMOS lifts the p
   sink's base until two dividers, each on one emitter and the opposite gate, agree. The drops then match
   within 10 mV in every seed. Over the same twelve seeds the zero-error charge is -1.77 to +1.30 fC (0.89 fC
   sigma), which puts the loop's lock between 10.2 ps early and 7.6 ps late, and the slopes are 0.159 to 0.178
   fC/ps on both sides. Seed 1 gives -1.32 fC at slow and -0.47 fC at fast, against +17.4 and +13.9 fC before.
   These runs (a script outside the benches, on commits fefbd3a and 5827912, the detector and pump
   schematics) start from a settling run of the detector and pump deck itself (next note).

   Without mismatch the servos first moved the zero-error charge to -0.52, -0.85 and -0.23 fC (tt, slow, fast),
   with an offset of 4.3 to 5.0 ps and two charges of the wrong sign at slow. The sinks' collectors sit 0.3 V
   apart while the pump idles, so their drops had differed by 4 mV (late) and 7 mV (early), and the pump had
   been centred against that difference. At slow the four followers gave -0.17 fC of the shift, the base feeds
   -0.13 fC and the servos -0.36 fC. Early bypass capacitors of 35 um instead of 28 um (31 fF a um of switch
   gate) centre it again.

   At fast the early servo then rang with the early common-node servo at 1.6 MHz, 229 mV peak to peak on the
   source switch gate, with and without mismatch, in 20 us runs of the settled deck with the clocks held. The
   pump before was steady in the same run, and so was the new one with the balance servos taken out and the
   lifts fixed. A balance tail of 0.12 uA (L = 80 um) in place of 0.5 uA damps it within 3 us at fast, and the
   deck is steady at tt and slow with and without seed 1's mismatch.

   The detector and pump bench without mismatch, before (commit fefbd3a) and after (commit 5827912), both on
   the schematic, reads:

   ============================================  ===================  ===================  ===================
   figure                                        tt                   slow                 fast
   ============================================  ===================  ===================  ===================
   offset at V_lo, mid-window, V_hi, before      1.00, 0.96, 0.81 ps  0.86, 1.08, 0.78 ps  0.19, 0.21, 0.13 ps
   the same, after                               0.65, 0.46, 0.08 ps  1.90, 1.82, 1.32 ps  0.69, 0.79, 1.04 ps
   gain, before                                  175.7 to 173.3 uA    178.3 to 174.8 uA    175.9 to 173.9 uA
   gain, after                                   174.2 to 171.6 uA    184.1 to 180.4 uA    164.7 to 162.7 uA
   offset, after, with the detector of 520d94a   0.67, 0.49, 0.10 ps  1.77, 1.70, 1.18 ps  0.61, 0.71, 0.96 ps
   gain, the same                                175.3 to 172.8 uA    185.2 to 181.4 uA    166.3 to 164.3 uA
   charges of the wrong sign, before / after     0 / 0                0 / 0                0 / 0
   start-up pairs failed, before / after         0 / 0                1 / 1                0 / 0
   ============================================  ===================  ===================  ===================

   The failed start-up pair at slow (feedback 40 ps early, ``pd_en`` at 0.1 of a period) is the same before and
   after and comes from the detector. The detector's faster disable stack, merged in commit 520d94a, mends it,
   and with it no start-up pair fails at any of the three corners and no charge has the wrong sign. The pump deck's
   rows move by at most 0.5 uA, and its hot idle leakage at fast is 279 nA against 244 nA. The bench takes 5.8
   core-minutes over the three corners against 5.3 before (6.2 on 520d94a).

   The loop bench on commit 5827912 (extracted line, the other blocks' schematics) locks at every corner it was
   run at. The settling column counts the cycles until every later cycle stays within the 15 ps hold limit.

   ===========================  ========  ==========  ============  ==================  ===================
   corner and clock             held      settling    static error  spacing error       model difference
   ===========================  ========  ==========  ============  ==================  ===================
   tt, 1.5 GHz                  121       12 cycles   0.96 ps       1.98 ps             4.1 %
   tt, 2.0 GHz                  115       25 cycles   0.30 ps       0.65 ps             8.1 %
   slow, 1.5 GHz                118       15 cycles   0.25 ps       1.33 ps             2.6 %
   fast, 2.0 GHz                117       23 cycles   0.52 ps       1.37 ps             7.9 %
   limit                        100                   15 ps                             20 %
   ===========================  ========  ==========  ============  ==================  ===================

   The CI run of commit 205f686 gave 123, 115, 119 and 117 held cycles, 0.16, 0.40, 1.14 and 0.27 ps of static
   error, 1.41, 0.64, 2.08 and 0.64 ps of spacing error and 9.0, 9.3, 3.5 and 7.5 % in the same order. The
   power at tt and 2.0 GHz is 131.3 mW (131.2 mW before). With the detector of commit 520d94a (loop bench on
   f5ad397) tt at 2.0 GHz holds 115 cycles after 25, with 0.24 ps of static error, 0.70 ps of spacing error,
   7.99 % and 132.3 mW, and slow at 1.5 GHz 118 cycles after 15, with 0.35 ps, 1.41 ps and 2.58 %. The loop was
   not run at slow 2.0 GHz or fast 1.5 GHz on that commit.

   On the merged tree of commit ab42d17 (the pump, the faster disable stack and the model's own-tap detector
   figures) the loop bench ran at every corner and both clocks, and the start bench at the five points below,
   one run each by hand. The loop holds 115 to 122 cycles with 0.24 to 1.48 ps of static error, and the model
   settles within 0.13 to 0.36 ps of the transistors. The first pump step after a cold start grew with the new
   pump, from 1.02 to 1.14 of one early pulse (start bench at 2.0 GHz on commit 49a5c5c, the pump before) to 1.09
   to 1.23.
   Every one stays inside the 0.75 to 1.25 row, but slow at 2.0 GHz keeps only 0.023 of margin. The cause was
   not probed. The larger early bypass capacitors and the balance servos' state after the long idle of a cold
   start are the likely candidates.

   ======================  =====================  =====================  =====================
   first_move_ratio        tt                     slow                   fast
   ======================  =====================  =====================  =====================
   1.5 GHz                 not run                1.086                  1.164
   2.0 GHz                 1.148                  1.227                  1.193
   ======================  =====================  =====================  =====================

Pump state under mismatch
   Each deck draws its device offsets in its own netlist order, so the pump's operating point, found with the
   pump alone, holds other offsets than the detector and pump deck that starts from it, and the pump's servos
   follow over about 1 us, far longer than the run. Seed 1 read -0.22 fC a cycle at zero error from that start
   and +15.39 fC from the state that a 6 us run of the deck itself reaches with its clocks held and ``pd_en``
   low. The spacing bench's detector and pump run under mismatch now starts from such a run
   (``pd_pump.charge_runs`` with ``settle``), at a cost of about 5 s of CPU.

Cold start
----------

First pump step read a cycle late
   The start bench read the first vctrl step one period after vctrl first moved. The pump delivers each pulse's
   charge about 100 ps after the reference edge that ends it at the detector, so that read took in the second
   pulse too, and the tt run at 2.0 GHz gave 35 mV against 15 mV for one pulse. The step now begins where vctrl
   first moves at a third of the full pump rate, so a slow drift is not taken for it, and is read half a period
   later.

First pump step short at the slow corner
   With the npn13G2 shift sinks the first pump step after a cold start came out 0.737 of I_cp (T/2 - D_min) /
   C_int at the slow corner and 2.0 GHz, under the 0.75 of the row, against 0.870 with the pump before. The
   detector's pulses were the same in both runs (early 131.4 ps, late 95.3 ps). The same start run with vctrl
   held by a source gave 7.16 fC a cycle with this pump and 8.60 fC with the one before, whose level shifts had
   widened the source pulses, and the free runs stepped 5.60 and 6.61 mV. So vctrl held 1.28 pF at slow, 1.19 pF
   at tt and 1.00 pF at fast, where the row and the loop design count 1.0 pF. The switch drains, the dump
   follower and servo gates, the V-to-I follower and the comparators add about 0.19 pF to the integrator. The
   integrator is now 0.81 pF, so that vctrl holds 1.0 pF at tt, and the start bench gives 1.01 / 1.02 at tt,
   0.94 / 0.88 at slow and 1.12 / 1.13 at fast (1.5 / 2.0 GHz, commit 7c9e2dd, schematic).

Detector
--------

Mask released the reference late
   The start-up mask ran on the feedback clock and released only the reference flip-flop, so a reference edge
   less than about 100 ps after the first feedback edge was missed and the first early pulse lasted a period
   more (+86 mV at tt against 15 mV for one pulse). The mask now sets on the first falling reference edge after
   ``pd_en`` and releases both flip-flops together, and the first pair has the right sign and width for errors
   from -T/2 + 100 ps to +40 ps at every corner and at 1.5 and 2.0 GHz (``pd_pump.py --startup``).

Reference clock heavier than the feedback clock
   With the mask on the reference follower, early pulses came out 3.7 ps wider at zero error (slow). Bare
   clock-pair dummies on the feedback side put 1.76 V across their Vce and loaded it less than real latches.
   Copies of the mask and sampler latches on the feedback clock brought the difference to 1.1 ps.

Slow release of the flip-flops
   A 50 uA hold follower slewing four clear bases released about 150 ps after the falling reference edge at
   the slow corner, and the first pulse from a 150 ps line came out 8 to 11 ps short. The follower now runs at
   300 uA.

Detector without an operating point at the slow corner
   With the mask moved, ngspice found no operating point of the detector at the slow corner (NaN in the
   resistors' and transistors' thermal nodes). The benches now power the detector up from zero, inputs and
   nbias rising with the supplies, and take its state after 50 ns.

Detector and pump bench
   One deck with a case for each phase error ran about 25 times slower than one case, because every case's
   edges share the time step. The bench now steps the feedback phase through the errors in one run, after
   15 ns at zero error for the level shifts' bypass capacitors to settle. A run that also stepped vctrl read
   the later levels wrong (+0.16 against +0.79 fC at slow), because the pump's servos do not settle after a
   step, so each control voltage has a run of its own.

Detector power-up stalled its time step
   The detector's power-up stopped with 'timestep too small' at the order flag's emitter followers, whose
   emitters carried only two high-ohm resistors. Each now carries a small cap_cmim, as the clock path's
   followers do, and a power-up that stalls is run once more with a slower ramp.

Start-up pair from a mask still set
   On commit fefbd3a the start-up pairs at slow and 2.0 GHz failed one case (-40 ps, ``pd_en`` at 0.10 T). An
   early pulse of 60 ps began as ``pd_en`` rose and no late pulse came with it. The case before had left
   ``pd_en`` low for 0.70 periods (350 ps). Probes of the detector's nodes in a rerun of the bench showed that
   the disabled state came too late. The disable stack ran at 50 uA behind 12 kohm, so the disable node rose at
   about 1.4 mV/ps once ``pd_en`` fell. ``disable_shift`` beat the reference clock in the mask latches only 351
   to 354 ps after ``pd_en`` fell, and ``hold_shift`` was up after 371 to 375 ps (every case of the run). Until
   then the mask stayed set from the case before and the flip-flops ran on. The feedback edge 40 ps ahead of
   the reference set the feedback flip-flop just before ``pd_en`` rose, and the hold cleared it 60 ps later.
   The 30 ps early glitch while ``pd_en`` was low in the case before came from the same free run. Once up,
   each clear branch carried 98 to 99 % of its latch's tail, so the clear did not lose to the clock pair. The
   2 fF emitter estimates had only moved the feedback slave's set across the rise of ``pd_en``.

   The disable stack and its follower now run at 200 uA, the stack behind 3 kohm for the same 0.6 V swing.
   The table gives the time from the fall of ``pd_en`` until ``hold_shift`` is within 0.1 V of its high level,
   read from probes of the start-up run at 2.0 GHz (schematic detector, extracted line). By its sizes the
   detector draws 300 uA more from vcml with ``pd_en`` high, 0.75 mW at tt.

   ======  ===============  ===============
   corner  fefbd3a          49a5c5c
   ======  ===============  ===============
   tt      309 to 312 ps    123 to 124 ps
   slow    371 to 375 ps    151 to 155 ps
   fast    264 to 266 ps    102 to 103 ps
   ======  ===============  ===============

   At slow and 1.5 GHz, where the shortest gap is 467 ps, the times are 379 to 382 ps before and 162 to 165 ps
   after.

   In a probe run at slow with ``pd_en`` falling 2.7 periods into each case (low for 0.4 to 1.0 periods), the
   old stack gave the same case a first early pulse 2.0 ps after ``pd_en``, left over from the case before,
   which the width check passed by chance. The new stack gave the designed pair 503.2 ps after ``pd_en``. The
   faster release also lets the mask set on the first falling reference edge when ``pd_en`` rises at 0.30 T,
   so that case's first pair comes a period earlier (417.7 against 918.4 ps after ``pd_en`` at slow), which the
   bench's schedule allows for.

   The controller holds ``pd_en`` low for at least one ``clk_ctrl`` cycle (16 reference periods, in a cold
   start), and ``pd_en`` moves at a fixed phase of the reference because ``clk_ctrl`` is divided from it. The
   bench's gaps of 0.7 to 1.3 periods are kept as a margin test.

   The table compares the whole ``pd_pump.py`` bench before (fefbd3a) and after (49a5c5c), run by hand one
   corner at a time at 2.0 GHz, and its start-up pairs alone at 1.5 GHz (schematic detector and pump, extracted
   line).

   ==============================================  =================  =================
   figure                                          fefbd3a            49a5c5c
   ==============================================  =================  =================
   offset, tt                                      0.81 to 1.00 ps    0.70 to 0.91 ps
   offset, slow                                    0.78 to 1.08 ps    0.48 to 0.81 ps
   offset, fast                                    0.13 to 0.21 ps    0.06 to 0.16 ps
   gain, tt                                        173.3 to 175.7 uA  174.3 to 176.7 uA
   gain, slow                                      174.8 to 178.3 uA  175.9 to 179.5 uA
   gain, fast                                      173.9 to 175.9 uA  174.8 to 176.8 uA
   wrong sign, every corner                        0                  0
   start-up failures at 2.0 GHz, tt / slow / fast  0 / 1 / 0          0 / 0 / 0
   start-up failures at 1.5 GHz, tt / slow / fast  0 / 0 / 0          0 / 0 / 0
   CPU time at 2.0 GHz, three corners              4.9 core-minutes   5.1 core-minutes
   ==============================================  =================  =================

   Every charge moved by at most 0.067 fC (slow). In this bench the detector's tails and the pump's sink share
   ``nbias``, which at tt sat 0.52 mV higher with 2.01 against 2.19 mV of ripple peak to peak. At a gm/I of about
   10 per volt that is worth 0.5 % of the pump's currents, close to the 0.6 % that the gains moved.

   The loop bench at tt and 2.0 GHz on 49a5c5c (extracted line) gives a static phase error of 0.22 ps, a
   spacing error of 0.72 ps, a model difference of 8.5 %, 114 held cycles and 132.2 mW. The CI run of 205f686,
   before the 2 fF estimates, gave 0.40 ps, 0.64 ps, 115 cycles and 131.2 mW. The loop was not run before
   this change on fefbd3a.

   The start bench at 2.0 GHz, run on both commits at each corner, gives a first step of 1.055, 1.023 and
   1.139 of one early pulse at tt, slow and fast (1.055, 1.020 and 1.141 before), with the preset error within
   0.004 mV of its value before.

Operating point of the whole core
-----------------------------------

No operating point for the whole core
   ngspice found no operating point of the whole core, with gmin stepping, source stepping and its transient
   fallback all failing after 5 to 6 minutes. The core without detector and pump converged, and so did the
   detector and the pump alone, but not together. Raising gmin to 1e-10 S let the core without detector and pump
   converge in 10 s. The benches now solve that core first, then the detector with the buffer levels it found,
   then the pump with the detector's outputs, and give all three results to the full deck. As nodesets they
   converged in about 3 minutes on some decks and failed on others, so they are now given as initial
   conditions, which clamp every node for the operating point and release it at the start of the transient. A power-up transient from zero was tried first and dropped, because the filtered
   ``nbias`` net and the ladder took over 30 ns to settle and the pump's shift sinks exceeded their rating on the
   way.

Operating point of the whole deck took a minute
   With the three parts given as initial conditions, the whole deck's own operating point still took about
   60 s of CPU in every run, most of a short run. Each clamped node costs a search over all nodes in every
   iteration, and the clamped npn13G2 thermal nodes made the first Newton start fail, so about 240 iterations
   of gmin stepping followed at 0.2 s each. The kit's thermal and substrate nodes are now left free, since they
   follow from their clamped terminals, and a deck started from clamps uses KLU with a 1 fS shunt on every node
   (KLU takes an initial condition only on a node with a diagonal entry, which a node between two kit
   resistors lacks). The operating point now takes 0.6 to 4 s on the core decks and 6 to 19 s on the whole IP,
   and the transients agree with the old ones within 13 fs.

Hot or reversed npn13G2 fails the first Newton start
   At 80 C and above, or with its base-emitter junction reversed as in the interpolators' idle switches, the
   npn13G2 model fails ngspice's first Newton start even alone, so the slow corner and every deck with the
   interpolators still go through gmin stepping. Decks of the whole IP skip the direct start (``noopiter``).

Pump shift sinks above their rating at power-up
   Before its servo settled, a shift sink of the pump carried no current, its drain rose to the follower's
   emitter, and the sink saw 1.9 V across drain and source. A fixed share of the shift current now comes from
   ``nbias`` and the servo trims the rest, which keeps every shift node below 1.2 V in any state of the servo.

Line
----

Delay depends on the clock period
   A line sweep clocked at a fixed 2 GHz read the slowest band 16 % short, because the taps do not settle within a
   short period. The line bench runs the sweep twice, the second time with every segment clocked at twice the
   delay that the first run found, so each delay is measured at its own lock condition.

Line delay longer than a period
   At 2 GHz the slowest band's line is longer than a period, so pairing ph0 with the next ph4 edge read it one
   period short. The delay is now the sum of the four stage delays, each far below a period.

Detector hold stack over its rating at pd_en
   The first loop run at 1.5 GHz stopped 1.08 ns into the transient, as ``pd_en`` rose: the detector's hold
   cascode saw 1.603 V across collector and emitter. With ``pd_en`` low its stack carried no current, so the
   middle node floated up towards vcml, and the switch pulled the emitter down before the middle node followed.
   A 100 kohm keep-alive from the cascode emitter to ground now holds the stack biased while the detector is
   disabled.

Clock monitor stalled the time step at the fast corner
   The loop run at the fast corner and 1.5 GHz stopped 0.11 ns into the transient with 'timestep too small' at
   the squelch reference transistor, whose emitter had no capacitance of its own. A 37 fF cap_cmim on that
   emitter fixed it, as it had for the other followers of the clock path.

Bands apart at the slow corner
   At the slow corner the first line sweep showed gaps between the bands (band 0 from 213 to 245 ps, band 1
   from 252 to 283 ps at 2 GHz), so 250 ps found no band. Most of it was the unsettled sweep of the next note.
   The rest is in the note on the weak beta below.

Line sweep read unsettled delays
   The first line sweep held each (band, x) point 4.5 ns and measured it from 2.5 ns after its step, while the
   line follows a step of its tail current with a lag of 1.66 ns (tt) to 2.33 ns (slow), so every delay was
   short by a fifth to a third of its last step. The slow corner's gaps between bands came from this. Each
   point is now measured in a run of its own from its own operating point, with the bench clock started at its
   crossing so that no pair starts hot on one side, and its window must not drift between its halves. On the
   first loop's line (build/benches/line_tt and line_slow, schematic) the settled band edges overlap at the
   slow corner too (17 % between bands 0 and 1), and beta reads 0.219 to 0.234 at tt and 0.213 to 0.217 at
   slow.

Weak beta at the slow corner
   With settled points, beta still read 0.213 to 0.217 at the slow corner against 0.219 to 0.234 at tt, and
   the delay kept about 10 ps a stage that did not scale with the tail current. The triode PMOS carried most of
   each load, and the replica moved its gate from band to band, so the load's resistance and shape changed with
   the current. Each stage now takes most of its load from a 2.3 kohm rppd, with the PMOS trimming the swing,
   and a 61 fF cap_cmim sets the delay. The swing is a fixed share (0.12) of vcml from a ladder of like
   resistors. The band groups step by 0.769 and the V-to-I sets beta to 0.261, because the delay spans a
   little less than the current in the fast bands (npn, buffer inputs and wire). The line bench now gives
   beta 0.230 to 0.246 at slow and 0.237 to 0.262 at tt, and band overlap 10.7 and 14.6 % (line bench on commit 91768fa, schematic).

First cycle after the clock starts
   A point run starts its clock at the crossing, and its first cycle reads about 1 ps long. At the slow corner
   a 0.6 ns settling time covers only that cycle, and the drift check failed (-0.60 ps between the halves of
   the window). Every measuring window now starts at least two cycles after the clock starts or changes. The
   hop bench's first point at the slow corner, clocked at 490 ps against a lock period of 614 ps, still drifted
   0.70 ps after two cycles, so a point that has not settled is run once more with twice the settling time.

Point far from its lock period
   The hop bench's first guess at the slow corner was 100 ps short. Far from lock the delay follows the period
   about three times as steeply as near it, so the slope from the first two clocks sent the next clock 10 %
   past lock and the search ended after three runs still 5 % off. Every run after the first now takes its
   slope from the last two clocks, and a point gets four runs.

Core operating point at the fast corner
   The core's operating point without detector and pump ended in NaN at the fast corner at band 1, x = 0, after
   92 s of gmin and source stepping, and the in-lock deck's failed with a stalled time step at tt. Both solve in
   11 to 13 s at gmin 1 nS. A slow-corner point failed at 1 nS too, and solved in 5 s with KLU, as did the
   first two. One fast-corner point failed with KLU as well and solved in 6 s from the operating point of the
   run's previous point as nodesets. A core operating point that fails is now solved once more with KLU at
   gmin 1 nS, and then from the newest operating points of the same run in turn (three at most) as nodesets
   with the default solver, since one start failed where another passed. KLU with a 1 fS shunt on every node,
   which nodesets need with KLU, failed on the in-lock deck that KLU alone solved. The transient keeps 0.1 nS.

Line lag
   The line follows a vctrl step with a lag set by the V-to-I amplifier, the tail mirror's gate area and the
   replica loop. The first loop's line lagged 1.66 ns at tt and 2.64 ns at slow, measured by a deck of the line
   and bias alone that steps vctrl in lock (run by hand, not kept). Each change below was added to the ones
   above it and measured on that deck:

   ==========================================================  =========  ========
   change                                                      tt         slow
   ==========================================================  =========  ========
   tail mirrors at L = 0.5 um                                  1.24 ns    1.94 ns
   bias followers at 80 uA, no cap on the mirror gate z        1.12 ns    1.79 ns
   tail mirrors at L = 0.35 um                                 (not run)  1.62 ns
   mirror diode on z at half width                             0.93 ns    1.50 ns
   loads and caps of the beta fix (kept design)                1.02 ns    1.63 ns
   control amplifier's tail current doubled                    0.82 ns    1.21 ns
   ==========================================================  =========  ========

   The last one, the second attempt, rang with 10 ps of overshoot on an 18 ps step at tt against 2.5 ps, so it
   was dropped. The line bench, which steps vctrl on the whole core, gave 0.76 ns at tt and 1.24 ns at slow for
   the kept design (line bench on commit 91768fa, schematic), and 789, 1277 and 578 ps at tt, slow and fast on
   the extracted line (CI run of 205f686), so line_lag stayed open at the slow corner.

   The third attempt measured the lag node by node. ``benches/line_nodes.py`` steps x from 0.3 to 0.7 in band 1
   on the line block, as the line bench does, holds it 10 ns and gives each node's time to 63 % of its own step
   and the line delay's lag. With ``--overshoot`` it also steps x from 0 to 1 (rise) and back (fall), each held
   10 ns as the model bench holds them, and gives the peak of 1/D against each step. On the extracted line with
   the tail bias of commit 3681545 (slow clocked at 1.7 GHz, tt and fast at band 1's lock clock at x = 0.5):

   ==========================  =========  =========  =========
   node                        slow       tt         fast
   ==========================  =========  =========  =========
   amplifier output b_out      615 ps     375 ps     280 ps
   output mirror gate z        1090 ps    706 ps     542 ps
   itail                       1149 ps    755 ps     584 ps
   replica load gate           1641 ps    1068 ps    796 ps
   regulated node p            3939 ps    2555 ps    1720 ps
   line delay                  1271 ps    788 ps     579 ps
   itail's share at 2 ns       0.914      1.151      1.252
   1/D peak, rise / fall       1.004 /    1.055 /    1.188 /
                               1.008      1.109      1.296
   ==========================  =========  =========  =========

   The V-to-I's output is the sink current at p, the current in Rg less the current that charges p through the
   compensation capacitor and the drains on it. The regulation loop settles p with its own dominant pole (unity
   gain at 36, 61 and 93 MHz at slow, tt and fast with 85 degrees of margin, AC run of the tail bias alone), and
   Rg with the capacitance on p puts a zero beside that pole. The two cancel only while the input pair's gm
   times Rg keeps its value, and the pair's tail came from the unit branch (1/R) while its gm/ID falls with
   temperature. The zero sat below the pole at slow, where itail's response held at 0.92 of its low-frequency
   value from 40 to 160 MHz and kept 9 % of its step 2 ns after it, and above the pole at fast, where itail
   overshot by 37 % on the tail bias alone and 1/D by 30 %. This pair, not a slow node of its own, is the slow
   tail at p: p
   settles with the loop's pole by design and reached 0.35 of its step 2 ns after it. It also explains the
   second attempt, whose doubled tail current moved the zero further above the pole. The changes below were
   measured one after the other on a deck of the tail bias alone with its output held at 0.6 V (run by hand,
   not kept): itail's 63 % time for x from 0.3 to 0.7 at slow, and its peak on the rise and fall at fast.

   ============================================================  =========  ===============
   change                                                        slow       fast, rise / fall
   ============================================================  =========  ===============
   none                                                          1150 ps    1.18 / 1.26
   amplifier tail at a fixed 40 uA from iref                     1063 ps    1.09 / 1.16
   signal sink and its copy at 20 um, not 60 um                  932 ps     1.11 / 1.16
   output mirror diode and band groups at L = 0.18 um, not 0.3   774 ps     1.11 / 1.17
   ============================================================  =========  ===============

   With a fixed tail, R rises at slow where gm/ID falls, so gm times Rg moves less across the corners. The
   sinks' gates and z's gate area are the two poles that the pair leaves in the step. Three other changes were
   tried on the same deck and dropped: a compensation capacitor of 9 um a side sped p up but put the zero far
   above the pole (itail overshot by 31 % at slow and 85 % at fast); degenerating the input pair with rppd
   segments like Rg did not bring the corners together, since the followers' gain and the sink's gain spread
   too; and cascodes on p at L = 0.13 um cut the loop's unity gain at fast from 93 to 64 MHz. On the extracted
   line with the kept change (commit cb1072c):

   ==========================  =========  =========  =========
   node                        slow       tt         fast
   ==========================  =========  =========  =========
   amplifier output b_out      457 ps     311 ps     249 ps
   output mirror gate z        734 ps     518 ps     418 ps
   itail                       777 ps     553 ps     447 ps
   replica load gate           1273 ps    870 ps     664 ps
   regulated node p            3608 ps    2529 ps    1857 ps
   line delay                  942 ps     570 ps     430 ps
   itail's share at 2 ns       1.023      1.140      1.181
   1/D peak, rise / fall       1.004 /    1.119 /    1.167 /
                               1.015      1.105      1.200
   ==========================  =========  =========  =========

   The line bench (``python3 benches/line.py``, commit cb1072c, extracted line) gives a lag of 936 ps at slow,
   569 ps at tt and 431 ps at fast, so line_lag is met at every corner. The peaks at fast fell from 1.188 and
   1.296 to 1.167 and 1.200, and the rise at tt went from 1.055 to 1.119. What remains is the line's own: the
   replica's load gate follows itail about 0.5 ns later at slow, and the delay reaches 63 % about 165 ps after
   itail.

   The faster V-to-I upset the balance of the hop down, in which the preset raises vctrl while a band group turns
   on. The hop bench at tt on commit cb1072c gave 13.5 ps up and 18.7 ps down (13.7 and 13.6 ps in the CI run of
   205f686), with the detector's error 14.7 ps late 2.5 ns after the strobe, since vctrl's share of the current
   now arrived ahead of the group's. A turn-on resistor of 6 kohm in place of 8 kohm, the turn-off path kept at 14
   kohm, gives (hop bench at tt, extracted line):

   =========================================  ==================  ==================  ==================
   figure                                     CI run of 205f686   commit cb1072c      6 kohm turn-on
   =========================================  ==================  ==================  ==================
   phase shift through a hop up / down        13.7 / 13.6 ps      13.5 / 18.7 ps      13.7 / 11.6 ps
   phase shift through a null hop             0.43 ps             0.46 ps             0.50 ps
   glitches, up / down                        0 / 0               0 / 0               0 / 0
   model against transistors, up / down       20.3 / 20.1 %       19.8 / 20.2 %       19.9 / 18.1 %
   =========================================  ==================  ==================  ==================

   At fast the hop bench gave 17.9 / 26.9 ps on commit cb1072c and 18.0 / 17.4 ps with the 6 kohm turn-on
   (21.4 / 25.4 ps in the CI run of 205f686), null hops of 0.68 and 0.70 ps and no glitch, but the model's
   difference rose to 28.5 / 21.9 % and 27.4 / 28.0 % (19.8 / 20.6 % before): the transistors' shift now leads
   the model's by about 0.4 ns in the first 2 ns after the strobe, as much with either turn-on in the hop up, so
   the faster V-to-I and not the ramp opened it. At slow the 6 kohm turn-on gave 16.5 ps through the hop down
   (11.0 ps before), now early by 13.4 ps 3 ns after the strobe, no glitch and 14.0 % against the model. The 6
   kohm turn-on is kept.

Hop up past the end of its run at the slow corner
   The hop bench at slow (6 kohm turn-on) stopped with one preset strobe risen and none fallen in the hop up.
   Its run, armed at 26.74 ns, fired at 47.1 ns on the fourth clk_ctrl edge of the run (10.91, 22.79, 34.67 and
   46.55 ns at 1.347 GHz), because the hop up's free-running flip-flops had seen only two edges by the arm, and
   the run ends at the arm plus 18 clock periods, one period and 14 ns (54.85 ns), before the 10.8 ns strobe
   fell. The divider's first edge comes from the operating point, which the new bias moved. The hop up at slow
   has no figure until the hop bench's run covers a hop on the second clk_ctrl edge after its arm.

Line block without an operating point after the mirror change
   With the output mirror and band groups at L = 0.13 um, the line bench stopped at tt on its first point
   (band 0, x = 0): KLU at 1 nS with and without the 1 pS shunt, and from the band decoder's levels, all ended
   in a stalled time step at the line's replica, while slow and fast solved. The default solver at 0.1 nS
   solved the same deck, but the line block's first point never tries it. At L = 0.18 um every one of fifteen
   fresh first points (bands 0 to 3, three corners) solved on its first try, where the tail bias before the change
   needed a retry at three of them. The search stays sensitive to small changes of the bias.

Uneven end taps
   Tap 0 was driven by the receiver and tap 4 carried no next stage, so the first and last gaps differed from
   the inner ones. A stage of the line's own design now drives tap 0, a dummy fifth stage loads tap 4, and the
   divider buffer sits on the receiver. The loop bench was run at every corner and at both ends of the clock
   range on the line with and without these stages (the old top on the same blocks, pump of commit 78d2a53,
   schematic). Gaps are ph0 to ph1 first, and ph3 to ph0 inverted fourth:

   =========  ======  =================================  ============  ============
   corner     clock   gaps 0 to 3, ps (before / after)   static, ps    held cycles
   =========  ======  =================================  ============  ============
   tt         1.5     77.5 82.1 81.7 92.0 /              12.97 / 0.03  130 / 128
                      84.0 83.5 83.1 82.8
   tt         2.0     58.8 62.2 61.8 67.2 /              7.35 / 1.57   134 / 121
                      62.7 62.2 61.9 63.1
   slow       1.5     73.4 81.4 80.7 97.7 /              19.97 / 0.03  0 / 121
                      84.3 83.6 83.0 82.5
   slow       2.0     55.2 60.6 60.4 73.8 /              15.81 / 4.63  18 / 115
                      62.1 61.4 61.3 65.2
   fast       1.5     79.9 82.2 82.0 89.2 /              9.30 / 0.18   130 / 128
                      83.8 83.3 83.1 83.0
   fast       2.0     60.5 62.0 61.9 65.7 /              5.81 / 1.11   135 / 124
                      62.7 62.3 62.2 62.9
   =========  ======  =================================  ============  ============

   Gaps 4 to 7 repeat gaps 0 to 3 within 0.4 ps. Without the end stages the slow corner did not hold lock
   within 15 ps at either clock, since the static error counts the end taps' mismatch.

Slow tail after a band step
   The order check at tt, each step held five lags (3.8 ns), stopped on its first band change with the delay
   still drifting 0.50 ps between the halves of its window. After a band step the delay over- or undershoots by
   up to 4 ps and then creeps to its settled value over several nanoseconds, slower than the 0.76 ns lag of a
   vctrl step. Held 12 ns a step, the forward staircase agrees with the point sweep within 0.55 ps, but the
   reverse one stopped on its last step (band 0, x from 1 to 0, a vctrl step only) with the delay still
   drifting 0.88 ps between the halves of its window, 12 ns after the step. So after a large change of tail
   current the delay keeps moving by about a picosecond for more than 12 ns, which points to the transistors'
   self-heating rather than to a bias loop. The point sweep is not affected, since each point starts from its
   own operating point, thermal nodes included, but the hop and the model of the loop see this tail after every
   band change. The order check (``python3 benches/line.py --check-order --order-settle-ns 12``, tt, commit
   5e0a14a, schematic) therefore stands failed, and the tail's time constant is still to be measured.

Line delay measured on the wrong edges
   The sweep summed the rising-edge delays of the four stages, while the detector pairs b0 rising with b4
   falling, so any duty error of the line would have moved the lock point away from the measured delay. The
   delay is now the falling-edge delay through the line plus b0's high time, less half a period.

Line segment too short at the slow corner
   The refined line sweep stopped at the slow corner with too few edges in one segment, because a segment of
   4.5 ns held only two cycles of a 0.8 ns clock after the 2.5 ns settling time. Every segment now lasts at
   least the settling time plus three cycles.

Time step stalled in the slow line sweep
   The refined line sweep at the slow corner stopped 21.5 ns into its transient with 'timestep too small' at the
   receiver's input transistor, on an ordinary clock edge. The first full run had passed the same point, so the
   stall depends on the path of the time step. A bench whose transient stalls now runs it once more with a 30 %
   finer maximum step, and says so in its log. The hop bench at tt stalled at the clock monitor's
   reference npn13G2 20 ns into a run, with the finer step too, and passed with gear integration, so a second
   stall is run once more with gear.

   Later hop runs at tt stalled at the same npn13G2 (``xq_reference``, base and collector on ``vcml``) in the
   lock run and the hop run of the hop down, and the 30 % finer trap step stalled again in all four cases, at
   the cost of a whole run. A stalled run now goes to gear first, and to gear with the finer step after that.
   On the lock run of the hop down at tt (15 ns), gear gave every phase edge within 0.35 ps of the trap run up
   to its stall at 14.1 ns, in 195 s. Two things tried on the same run were not kept: trap with ``xmu`` 0.45 or
   0.3 passed in 133 and 120 s but moved the edges by 0.8 and 3.6 ps, and a 167 ohm feed to the reference
   follower's base moved the stall to 12.1 ns without removing it.

Hop phase step
   The first hop bench gave 22.0 ps (up) and 24.8 ps (down) at tt, and 32.4 and 34.0 ps at slow. Since the
   line's lag was cut and the bench hops from a settled lock point, a hop moves the phases 48.2 and 39.6 ps at
   tt, 53.3 and 24.5 ps at slow, and 39.3 and 47.6 ps at fast, with no glitch. The null hop, the same run with
   no band change, moves them 0.5 to 0.7 ps, so the step is the hop's own. Each phase moves in proportion to its
   tap, so the line's delay, not the detector, makes the step. The band step and the vctrl preset do not change
   the tail current together. A hop up turns band groups off, and a PMOS cascode stops conducting early in its
   1 ns gate ramp, while the preset pulls vctrl down at only about 75 mV/ns, the preset buffer's output being
   pulled towards vctrl through the 1 kohm switch path. Three changes were tried at tt on the hop bench:

   ==============================================================  =========  =========
   change                                                          up         down
   ==============================================================  =========  =========
   none                                                            48.2 ps    39.6 ps
   preset buffer with four times its input tail current            48.4 ps    (not run)
   band gate ramps twice as slow both ways (17 um cap_cmim)        23.6 ps    66.6 ps
   turn-off ramp twice as slow, turn-on ramp twice as fast         30.4 ps    39.3 ps
   ==============================================================  =========  =========

   A slower turn-off helps the hop up, but the hop down does not follow the turn-on ramp. The last change is
   kept, with the integrator sized for 1.0 pF on vctrl (see the cold start notes), and the hop bench on commit
   a5abb33 gives 28.2 / 42.6 ps (up / down) at tt, 32.3 / 26.8 ps at slow and 21.6 / 50.2 ps at fast, with no
   glitch and null hops of 0.6 to 0.8 ps (schematic). Through the hop down at tt the preset raises vctrl from
   478 to 678 mV in about 4 ns, while the line, slowed by the higher vctrl, does not get the new group's
   current back until several nanoseconds later: b4 runs 42.6 ps late 4.6 ns after the strobe and recovers over
   the next 7 ns, the slow tail after a band step of the line notes. hop_phase_error stays open until that
   tail is cut or the preset is shaped to it.

Tail current dipped before it rose on a hop down
   The model bench's band step deck showed the cause of the slow hop down. A group turning on pulls its
   cascode gate and its 0.2 pF shaping capacitor from vdd down to ``vcasp``, and that charge lifted ``vcasp``
   by about 0.15 V. Every cascode on ``vcasp``, the unit branches of the V-to-I among them, pinched, so the
   tail current fell from 234 to 219 uA in the first 2 ns and reached its new 303 uA only after 10 ns. The
   band switches now pull to ``vcasp_sw``, a copy of ``vcasp`` at ten times the current, and the turn-on
   resistor was set on the hop bench (up / down, turn-off kept at 8 kohm, the time is the band step deck's
   63 % point of the tail current after a step down at tt):

   ===============================  ===============  ===============  ===============
   turn-on path                     tt               slow             fast
   ===============================  ===============  ===============  ===============
   1 kohm (1.3 ns)                  23.0 / 36.8 ps   28.0 / 52.5 ps   19.0 / 22.4 ps
   4 kohm (2.0 ns)                  23.3 / 25.1 ps   (not run)        (not run)
   6 kohm (2.6 ns)                  23.5 / 15.5 ps   28.4 / 31.5 ps   18.9 / 11.5 ps
   8 kohm (3.1 ns)                  23.7 / 11.7 ps   28.5 / 24.5 ps   18.9 / 22.1 ps
   ===============================  ===============  ===============  ===============

   With 1 kohm the hop down ran early instead of late (-37 ps at tt, -53 ps at slow, where the preset takes
   2.0 ns and the line's lag 1.2 to 1.5 ns), since the band current has no lag of its own while the preset
   reaches the line through the V-to-I. 8 kohm is kept, so a group turns on as slowly as it turns off, and
   hop_phase_error is met at every corner (schematic, hop bench runs outside sign-off). The hop down at tt now
   runs 12 ps early 3 ns after the strobe and then about as late on the line's slow tail.

Hop fired too late at the slow corner
   The hop bench's hop down at the slow corner fired its strobe 20.3 ns into the run, on the second clk_ctrl
   edge after the arm, and the run had been sized for one and a half clk_ctrl periods. Every hop run now lasts
   two clk_ctrl periods and two clock cycles past the arm, plus the time after the hop.

   Sized that way, most hop runs went on 6 to 16 ns past the time they were judged on. A first cut stopped the
   hop and null runs a fixed time after the clk_ctrl edge at which the lock run, the same clock chain, first had
   the request high. At tt on its own it hit both edges (3.91 and 3.69 ns), but in the CI run of commit ae5d234
   the divider came up half a clk_ctrl period away from the lock run's in both hop runs at tt, each of which ran
   again, and at slow the 15 ns lock run held only one clk_ctrl edge, with the request still low before it. The
   divider's state in the operating point depends on the operating point's path. Stopping the hop run on its
   preset strobe and resuming it to the end of the judged time was tried next: at slow the resumed run printed
   rating excesses of the strobe logic's flip-flop (Vgd 1.62 V at a 1.08 V supply) after the stop, so no
   rating check could pass it. The hop run now charges a 1 pF capacitor at 1 uA from the hop flip-flop's output
   and stops once that has timed one clock period and the 14 ns judged; the null run lasts as long as the hop
   run.

Band 3 short of 1.5 GHz at fast and hot
   With fast transistors at 125 C and vdd 1.26 V, band 3 locked down to only 1.615 GHz with vcml at 2.375 V
   and 1.505 GHz with vcml at 2.625 V, and beta fell to 0.179 to 0.228 (line bench at the crossings
   fast_hot_high and fast_hot_both_high, commit eaf265b). The sign-off corners pair fast transistors with
   -40 C, and the crossings run paired them with heat only at vdd 1.14 V, so no run had seen this.

   The bias block's output hardly moved with heat (180 uA cold, 178 uA hot at band 3, x = 1), so the tail
   current was held by an ideal source at 154 uA and the line's own currents were read with ammeters in its
   extraction (fast, 125 C, band 3, x = 1, 1.5 GHz clock). The mirror diode's branch carried 158.0 uA at vdd
   1.14 V and 185.0 uA at 1.26 V, and a stage tail 161.3 and 193.6 uA. The diode's npn cascode had its base
   on vdd and its collector at the diode's gate, 0.44 V, so it saturated when hot and its base current
   joined the diode's. The offset added about a fifth to every tail at vdd 1.26 V, so the delay followed vdd
   and heat and each band's delay spanned less than its current. A cascode with its base on vdd cannot
   serve the diode at all, since the gate lies 0.4 to 0.8 V under vdd while the npn needs its collector
   above its base.

   The fix was chosen from line bench sweeps on netlist variants of the extraction (tail bias from its
   schematic), each at the limiting crossings:

   ===========================================================  ================  ================
   variant                                                      fast_hot_high     slow, highest
   ===========================================================  ================  ================
   as drawn                                                     1.615 GHz         2.308 GHz
   swing held at 0.25 vdd by a source, diode cascode kept       1.501 GHz         2.313 GHz
   tail current held at its tt values, diode cascode kept       1.500 GHz         2.705 GHz
   diode cascode removed                                        1.445 GHz         2.102 GHz
   diode cascode removed, swing at 0.25 vdd                     1.340 GHz         2.107 GHz
   cascode bases one Vbe over the tail gate, swing at 0.25 vdd  1.287 GHz         2.249 GHz
   ===========================================================  ================  ================

   With the current held, fast and hot still ran 19 % faster at vdd 1.26 V than at 1.14 V (1.500 against
   1.259 GHz), which is how the saturated cascode showed apart from the bias. Without the cascode, the tails
   sat at vdd less a Vbe and the diode at its gate voltage, so the mirror followed vdd by 5.5 % at fast and
   hot, beta fell to 0.218 at slow, and slow with vcml at 2.625 V reached only 1.970 GHz. Biasing every
   cascode one Vbe over the tail gate puts each tail at the diode's drain voltage, and drawing the swing from
   a copy of the unit current (V_ref / 2 R_u) through like resistors takes both supplies out of the
   swing to current ratio. The bias for the cascode bases needs a source on vcml, since it reaches 1.5 V at
   slow and cold, and its PMOS mirror is thick oxide for its 1.1 V Vsg, which keeps the copy's cascode under
   its rating at vcml 2.625 V.

   The swing current's own mirror, at L = 1 um with its sink's cascode on vdd, moved the swing by -8 to +6 %
   over the corners through its drain offset. At L = 4 um with the cascode on the new base rail the swing is
   within 2 % of its ratio. At 0.30 V of swing at tt the drawn line reached 1.043 to 2.929 GHz at tt, 0.844
   to 2.229 GHz at slow and 1.321 to 3.846 GHz at fast, but band 0's shortest delay at slow rose to 230.2 ps,
   and the cold start's first early pulse at 2.0 GHz shrank to 19 ps, against which the pump's fixed extra
   charge of about 1 fC gave a first step of 1.298 pulses (start bench, limit 1.25). At 0.285 V of swing
   (1.06 unit currents) the shortest delay is 223.4 ps and the first step 1.220 pulses.

   The core's operating point at slow then failed from every start with the new bias nodes. The same decks
   solved with the cascode base, the bias emitter and the swing nodes given as nodesets near their levels,
   with KLU and the 1 pS shunt, and not with the default solver or the 1 fS shunt. That start is now the
   first retry of every core and line block operating point. The monitor deck's copy of the tap 0 stage lost
   its diode cascode too, and its stopped-clock run then stalled at fast_wcs with the step bounded at a 16th
   and a 20th of a cycle, but not at a 24th, at every corner and crossing.

   The hop bench then read a null hop of 2.42 ps at slow (limit 2 ps). Its bands had been measured at a clock
   2.9 % off the hop's, within the bench's 3 %, and the lock point taken from them started the loop 3 ps off,
   which settled with a time constant of about 12 ns through the null window. Measuring within 1 % of the
   hop's clock gave 1.44 ps.

Drawn delay line
----------------

Mirror symmetry against equal tap wires
   With each pair drawn left and right of a vertical axis, the wire from one stage's collector to the next
   stage's base came out 2.8 um longer on one side than the other, whatever the via positions, because the
   mirror reverses the direction in which the signal travels. The pair was turned so that the two sides lie
   above and below a horizontal axis, and the odd stages take both sides exchanged in the schematic, so every
   tap wire runs straight along its own side. The drawn tap nets carry 5.27 to 5.37 fF of wire each.

Gate contacts wider than the finger
   The first gate bar of the load PMOS ended at the outer edges of its 0.13 um fingers, so the 0.16 um
   contacts stuck out of the poly and the Metal1 (Cnt.g, Cnt.h, M1.c). The bar now reaches 0.15 um past the
   outer contact centres.

Emitter strap beside the npn emitter
   The Metal2 strap from the cascode collector ran 0.105 um from the pair transistor's emitter plate along
   0.6 um of its side (M2.b). The strap now joins the plate along its whole height, and it is 0.2 um wide at
   the cascode, where a square via pad would also crowd the cascode's emitter plate.

Top plate joint narrower than TopMetal1 allows
   Where the TopMetal1 joint from the output's via stack met the load capacitor's plate, the union left a
   ledge under 1.64 um (TM1.a). The joint is now aligned with the plate's edge.

Replica load shorted to its gate
   LVS found vcml and load_gate shorted in the replica. Its single-finger load has its gate via 0.25 um from
   the source strip, where the two-finger stage load has 0.5 um, and the source's Metal2 strap overlapped the
   gate's via pad. The strap now steps 0.6 um left before it rises to vcml.

Smaller drawing slips
   DRC found four more: two Via1 cuts overlapping where the output's drop and the capacitor's via stack met
   (V1.a), so the drop now uses the stack's own cut; half-nanometre edges from the centre of an npn13G2
   emitter plate (off grid), so every coordinate is snapped to the 5 nm grid; implant regions of neighbouring
   npn13G2 in the amplifier row 0.30 um apart against 0.31 um (pSD.b), so the row's pitch grew by 0.2 um; and
   the TopMetal1 joint under a 6.9 um capacitor, whose PCell insets its plate 0.3 um where the 6.6 um one
   insets it 0.15 um (TM1.a), so the joint now runs the plate's whole height.

Extracted line faster than the schematic
   The schematic carried an estimated 10 fF of wire on every tap, and the drawn tap nets have 5.3 fF, so the
   extracted line ran 7 % faster: at tt the bands reached down to 1.202 GHz against 1.122 GHz on the schematic,
   which would have taken the fast corner's lowest locking frequency, 1.413 GHz on the schematic, close to the
   1.5 GHz limit. The load capacitors went from 6.35 to 6.6 um a side (61 to 66 fF), which put the extracted
   line at 1.137 to 3.242 GHz at tt, with overlap 14.5 % and beta 0.239 to 0.263 (line bench, tt).

   At fast, the loop bench at 1.5 GHz then locked in band 3 at x = 0.904, so close to the band's end that its
   start, preset for a first error of +48 ps, gave only +38.7 ps, under the 40 ps that makes a step response.
   The capacitors went on to 6.9 um a side (72 fF). The extracted line then spans 1.354 to 3.991 GHz at fast and
   0.862 to 2.328 GHz at slow, with overlap 14.9 and 12.0 % and beta 0.233 to 0.274 (line bench, fast and slow).

No operating point with the extracted line
   At fast, the line bench's first operating point of the core failed in gmin stepping, and its two retries
   failed too, with singular matrices at resistor nodes. The extraction holds a net of capacitors alone for the
   body of every poly resistor, which leaves the operating point a node without a DC path. Every core deck now
   carries a 1 pS shunt on each node (``rshunt=1e12``). The deck of the failed point, run by hand with the
   shunt, solved by source stepping, and the line bench at fast then ran through.

   In the first CI run with the extracted line, every operating point of the whole core at slow (loop, start
   and hop benches) then spent 140 to 170 s failing with the default solver, and its retries failed as well.
   The six first decks of the whole core at slow, run by hand with KLU at 0.1 nS, all solved, one of them in
   3 s, while the same change solved 0 of 7 such decks at tt and 2 of 5 at fast. The core's first operating
   point therefore takes KLU only above 100 C. The drawn line's own bench solves its operating point with KLU
   from the first attempt.

   The second CI run then lost the loop run at fast and 1.5 GHz: the line block's first operating point, with
   KLU at 1 nS and the shunt, failed, and so did both retries. The same deck run by hand solved without the
   shunt, with KLU at 1 nS, and also with the shunt and the default solver at 0.1 nS. The line block's first
   operating point now goes without the shunt, as before the line was drawn, and the first retry of any
   operating point turns the shunt over, in or out, before the retries at 1 nS. The loop bench at fast then ran
   both clocks, with a first error of 44.0 ps at 1.5 GHz.

Monitor deck without the line's stage
   The clock monitor deck loaded the receiver with the schematic's ``line_stage``, which the extracted line,
   flat, no longer defines. The deck now holds its own copy of the stage, with the 6.9 um load capacitors. With
   them, its run at fast stalled the time step at 23.6 ns in the receiver's npn13G2 on the path bounded at a
   tenth of a cycle, and again at an eighth, and at a twelfth it reported a rating excess in the divider. At a
   sixteenth of a cycle it ran at tt, slow and fast.

Loop model
----------

No operating point with the pump beside the window block
   The first deck for the loads on ``vctrl`` held the idle pump, the window block and the tail bias together,
   and ngspice found no operating point, with gmin stepping, source stepping and the transient fallback all
   failing after 3 minutes. Without the pump it converged at once, and so did the pump alone with ``nbias``
   from a source, as in the whole-core benches. The pump now runs in a deck of its own, biased at the level
   that the tail bias gives ``nbias``, and the two leakages and capacitances add up.

A resistor feed let vctrl run off
   ``vctrl`` was held at its level through 1 Mohm for the AC reading. The idle pump's port is nearly an open
   circuit at DC, so 5 nA of its leakage carried ``vctrl`` from 0.5 V to 1.12 V, where the pump's switches sit
   in another state, and the reading gave 1.85 pF, rising to 11.7 pF at 100 kHz. A 1 H choke now holds the DC
   level exactly, and the pump reads 0.876 pF from 1 to 100 MHz, 0.93 pF with the window and the bias (tt).

Line delay follows the clock period
   The first model sweep clocked each window end at its own lock period, as the line bench does. At 1.5 GHz
   the loop bench read band 2 at 270.8 to 340.7 ps, where the sweep had 254.6 to 341.6 ps, because the delay
   follows the period by about 0.14 ps per ps near lock (0.10 further from it). Taken across two clocks, the
   band's span was a quarter too wide, and so was the model's loop gain. Both ends of a band are now clocked
   where the band locks mid-window, and the model moves the delay with the measured slope about that clock.

Line runs on the whole core took most of the model bench
   The model bench's line runs hold ``vctrl``, yet each one solved and simulated the detector, pump, divider
   chain and clock monitor: 50 s a point, 18 minutes of CPU a corner with the band sweep, the temperature runs
   and the lag. ``benches/line_block.sp`` is the core without them, its detector inputs loaded by the same input
   stages that stand for them on b1 and b3. At tt, band 1, x = 1 it gives 264.87 ps against 264.83 ps on the whole
   core, in 16.5 s against 36.7 s. Every held-``vctrl`` line run (line, model, the loop's start points and the
   hop's lock clocks) now uses it.

Model's controller rules drifted from the RTL
   The model's first copy of the controller failed a start on any ``order_ok`` low before lock, counted the
   window rule differently and let hops through the window check after a hop in lock, so its cold start and
   ramps did not follow ``dll_ctrl``. The copy now decides as the RTL does, signal for signal, with ``order_ok``
   through the same two-flop delay.

Detector and pump stalled at the slow corner at 1.5 GHz
   The loop bench's detector and pump run at the slow corner and 1.5 GHz stopped at 1.53 ns with a time step of
   3e-24 s in a buffer's npn13G2, with the trap step, a 30 % finer step and gear alike. The same run at 2.0 GHz
   passes, and the charge per cycle does not depend on the clock, so the loop bench measures the detector and
   pump at 2.0 GHz at every corner.

Line block operating point spent 3 minutes failing at the fast corner
   Outside the window (x = -0.1 and 1.1) at the fast corner, the line block's operating point failed at gmin
   0.1 nS after 3 minutes and then passed with KLU at 1 nS in 10 s. The line block now starts with KLU at 1 nS.

Model's static offset from ideal edges
   In the clean-clone CI run of commit 7226bad the loop bench's model settled 1.56 ps early of the transistors at
   tt and 2.0 GHz, and 0.03 to 1.45 ps apart at the other corners and clocks, while the step agreement row
   read 9.25 %. The detector and pump figures came from the pump bench, whose feedback and reference are ideal
   30 ps edges through unloaded buffers. The model now takes them from the line's own b0, b4 and b2: one
   settled period of a line block run, held at the loop's lock point and clock, is played back with b4 moved
   late and early (``benches/pd_edges.py``). At slow and mid-window the gain then reads 214.8 uA against
   178.1 uA on the pump bench's edges, and the zero-error charge +0.069 fC against -0.191 fC (hop bench at slow,
   commits 4506856 and fefbd3a). The loop bench prints the difference of the two settled errors, each the mean
   over the last 20 cycles, as ``offset_difference_ps``.

   With those figures the model still missed at slow (loop bench on commit 4506856, extracted line): it settled
   1.10 ps early of the transistors at 1.5 GHz (+0.095 against +1.193 ps) and 1.86 ps early at 2.0 GHz (-1.770
   against +0.090 ps), while tt and fast came within 0.10 to 0.32 ps. The playback starts with 30 cycles at zero
   error and reads the zero-error charge in the last of them, 15 to 20 ns after the pulses start, where the
   loop's last 20 cycles come 60 to 89 ns after its own. Played back on the same line run (slow, 2.0 GHz), a
   warm-up of 30, 90 and 180 cycles gives a zero-error charge of -0.370, -0.168 and -0.105 fC and a model offset
   of -1.77, -0.79 and -0.49 ps. The loop's own 140 errors ahead of the table give -0.52 ps, and the same errors
   with the loop's own ``vctrl``, from the pump's operating point at the loop's start point (0.742 V) down to its
   lock point, give +0.23 ps. The pump's common-node servos settle over about 1 us from their operating point,
   so they still carry the start point at the end of the loop run. The loop bench now plays the loop's own
   errors and ``vctrl`` to the detector and pump ahead of the charge table (``pd_edges.loop_path``). The hop
   and model benches keep the 30-cycle warm-up, since a hop's shift does not depend on the static offset and the
   model bench has no loop run to play.

   Loop bench on commit 563f5d4 (extracted line), one corner and clock a run:

   =============  ===================  ===================  ================  ================
   corner, clock  transistors (ps)     model (ps)           difference (ps)   step agreement
   =============  ===================  ===================  ================  ================
   tt, 1.5 GHz    +0.418               +0.745               0.327             5.3 %
   tt, 2.0 GHz    +0.647               +1.109               0.462             2.6 %
   slow, 1.5 GHz  +1.193               +1.409               0.217             6.0 %
   slow, 2.0 GHz  +0.090               +0.236               0.146             7.5 %
   fast, 1.5 GHz  +0.484               +0.762               0.278             10.0 %
   fast, 2.0 GHz  +0.470               +0.624               0.153             4.2 %
   =============  ===================  ===================  ================  ================

   At tt the model now settles 0.33 and 0.46 ps late of the transistors, where it was 0.10 and 0.32 ps early, so
   the row holds there with little margin. Each loop run took 1.4 to 2.8 core-minutes more than before (6.7 to
   9.7 against 4.8 to 8.1 a run).

Cold start through the preset
-----------------------------

Cold start preset to V_dn
   After reset the controller raises ``preset_up`` and ``preset_dn`` together for one ``clk_ctrl`` period, which
   the controller, the model and the logic bench read as a preset to V_lo. ``vc_window`` chose its tap from
   ``preset_dn`` alone, so the cold start went to V_dn (x = 0.883), 0.6745 V at tt against V_lo = 0.4992 V, and
   band 0 at 2.0 GHz started at 212 ps instead of 181 ps. The start bench set ``vctrl`` with ``.ic`` and never
   drove the strobes, so no bench ran this path. ``vc_window`` now decodes three taps in kit cells, each through
   its own switch into the buffer: V_lo on both strobes, V_dn on ``preset_dn`` alone and V_up otherwise, so the
   buffer input still rests on V_up between strobes. The start bench now starts ``vctrl`` at V_hi and drives
   both strobes and ``pd_hold`` for 16 clock periods, then ``pd_en``.

Preset buffer undershoot and slow rise
   With the three taps in place, the preset from V_hi to V_lo (block deck of ``vc_window``, ``tail_bias`` and
   1 pF, 8 ns strobes) still ended 6.6 mV below V_lo at tt, 9.0 mV below at slow, and undershot by 12 mV at
   fast. The buffer's output stage sank a fixed 200 uA, and with 20 uA in its input stage the Miller loop could
   not follow the integrator current, so its output overshot the tap and recovered over several nanoseconds.
   The same buffer rose slowly on a hop down: 3.6 ns to 1/e of the step from V_lo to V_dn at tt, against
   1.8 ns for a hop up. The input stage now runs 80 uA with 16 um devices, the output stage 400 uA with a
   160 um PMOS (every branch at 2.5 uA/um, as before, so there is no systematic offset), the Miller capacitor
   is 8 um square and the zero resistor half as long. The series resistor and the output switch are unchanged.
   In the same block deck the preset settles within 2 mV of V_lo 3.6 ns after the strobes rise at tt, 4.8 ns at
   slow and 2.0 ns at fast, with at most 1 mV of undershoot. In ``benches/tb_vc_window.sp`` at tt the preset
   reaches 63 % of its step in 1.43 ns from V_hi to V_lo, 1.42 ns from V_hi to V_up and 1.85 ns from V_lo to
   V_dn. The old buffer in the old deck took 1.74 ns from 0.675 V to V_up and 3.84 ns from 0.534 V to V_dn.
   The window's supply current rises by 260 uA (2.52 mW in the deck at tt, from 2.20). On the whole core ``vctrl`` is within 0.6 mV of V_lo when ``pd_en`` rises at every corner and clock.

Line still moving when pd_en rises
   The start bench reads the minimum delay over the four cycles before ``pd_en`` and fails if it drifts by more
   than 0.4 ps between the halves of that window. ``vctrl`` moves by at most 0.1 mV over the last 2 ns of the
   strobes (about 0.03 ps of delay), yet the delay still drifts +0.44 ps at tt and -0.53 ps at slow at 1.5 GHz,
   and +0.86 ps at fast at 2.0 GHz (start bench, schematic). This is the line's slow tail after a large change
   of tail current (slow tail after a band step), and one ``clk_ctrl`` period is too short for it, so those
   runs fail. The other runs drift +0.06 ps (tt), -0.30 ps (slow) at 2.0 GHz and -0.37 ps (fast) at 1.5 GHz.

First pump pulse after pd_hold
   With ``pd_hold`` high for the strobes, the first pump pulse after the cold start moved ``vctrl`` by 2.90 mV
   against 34.58 mV for one early pulse of T/2 - D_min at fast, 1.5 GHz (ratio 0.084), and the ratio was 0.659
   at tt, 1.5 GHz and 0.630 at fast, 2.0 GHz against 0.75 to 1.25 (these two read from runs that failed on the
   unsettled line, with the delay averaged over the same window). The same run with ``pd_hold`` low gave
   38.67 mV (ratio 1.119). During the hold the pump's sink common node sits at 0.673 V instead of 0.316 V, the
   late servo winds up from 0.49 V to 0.70 V and the source replica gate from 0.70 V to 0.85 V. When the hold
   ends the sink common node falls to 1 mV and the source side delivers little charge for at least two cycles.
   The pump's hold was mended (see Pump hold), and the same run now gives 1.126.

Preset switch release
   When the strobes fall, the output switch of the preset buffer lifts ``vctrl`` by 5 to 10 mV before the first
   pump pulse (+7.5 mV at tt, 2.0 GHz, +9.5 mV at fast, 2.0 GHz, +5.1 mV at slow, 2.0 GHz on the whole core;
   5.7 fC at tt in the window deck). The PMOS half of the switch is twice as wide as the NMOS half: in the block
   deck at tt the release step is +6.4 mV at V_lo and +2.0 mV at V_dn, and with an 8 um PMOS it is +0.5 mV at
   V_lo and -3.3 mV at V_dn. ``preset_error_mv`` is read when ``pd_en`` rises, before the release. The switch is
   unchanged, since every hop rests on it.

Controller seams and the model's hop
------------------------------------

Band decode without an operating point
   With the band bus Gray-coded, the first decoder took the 10-unit group's enable from a ``sg13g2_nand2b_1``
   (band0 and the inverse of band1). The line block then found no operating point at band 1, x = 0, at tt: KLU at
   1 nS reported a singular matrix at the group's driver node, and gmin and source stepping failed. The same
   deck converged with the binary decoder before it, and with an ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` in place
   of the nand2b it failed again. The enable is now ``sg13g2_or2_1`` of the 13-unit group's enable and band0,
   which converges.

Model's hop three times milder than the transistors'
   The hop bench's hop up at tt moved the phases by 23.85 ps on transistors, and the model from the same start
   by -6.1 ps. The model put one lag on the band step and the preset alike, measured the preset on a 30 mV step
   where a hop moves ``vctrl`` 170 to 200 mV, and copied one pump level to both window ends. It now takes the
   band path from the line block's own 1/D after a band step with ``vctrl`` held, the preset from the window
   block on the hop's own steps, and the pump at x = 0, 0.5 and 1.

V-to-I slower than the whole lag
   Splitting the line's lag into the V-to-I and the line's replica loops, as two cascaded poles, failed: the tail
   current alone reached 63 % of a ``vctrl`` step from x = 0 to 1 in 822 ps (tail bias with its output held at
   0.65 V, tt), and the line's delay in 765 to 880 ps. The band path is therefore measured on the line itself.

vctrl path is not a single pole
   With both hop paths measured, the model still gave the hop up at tt a peak of 9.2 ps against 18.2 ps on
   transistors, and no undershoot where the transistors reached -12.8 ps. The line block's 1/D after a step of
   ``vctrl`` (band 1, tt) moves little for 0.3 ns (7 % at 0.25 ns, against 25 % for the 886 ps pole), rises to
   82 % at 1 ns and overshoots to 1.11 of its step at 2 ns on a falling step and 1.07 on a rising one, then
   settles by 6 ns. The model now gives each change of ``vctrl`` the measured response of its direction, and its
   hop up at tt peaks at 19.5 ps against 18.2 ps on transistors.

Hop down fired two controller periods late
   The first hop run of the hop down, armed 12 ns into the run, fired at 31.6 ns: ``vc_window``'s flip-flop, the
   capture and the kept flip-flop all start from the operating point, so the flag took three ``clk_ctrl`` edges to
   reach the hop, and the run ended before the strobe fell. The hop down's capture and kept flip-flops are now
   held in reset, which reads as the flag seen, until the arm, and the bench checks that ``vc_window``'s flag was
   high through the ``clk_ctrl`` period before the hop. The hop up's flip-flops run free from the start, since its
   null window comes first.

Null hop over its limit from a mid-band clock
   With the bands measured at the clocks where they lock mid-window, the hop run started 10 % off its lock clock
   (570 ps against 512 ps at tt for the hop down, the line's delay following the clock by 0.12 ps per ps), and
   the null window read 2.10 ps against 2 ps. Each hop's old band is now measured at the clock of its own hop, and
   the null hop reads 0.86 ps at tt.

Pump charge after a hold
   A hop holds the pump for one ``clk_ctrl`` period. At tt, 2.0 GHz and zero error the pump delivered +2.5 to
   +3.1 fC a cycle for ten cycles after a 16-cycle hold and then about -1.4 fC a cycle for twenty more, where it
   delivered -0.18 fC before (detector and pump with a ``pd_hold`` pulse). The hold pulled the sink common node up
   and the source common node down, and the servos on them wound up. Every hop's phase drifted 5 to 8 ps late
   4 to 6 ns after the strobe, which the model does not carry, and the cold start's first pump step fell to 0.084
   of one early pulse at fast, 1.5 GHz. Steering the hold devices into the dump node instead of the rails barely
   helped (+3.2 to +1.9 fC after the hold), since the common nodes still left their idle levels.

Drift error over its limit with the corrected model
   With the two hop paths and the measured responses, the model's ramp at tt and 1.52 GHz reached 31.5 ps through
   its hop up from band 2 to 3 (model bench, schematic), against 9.8 ps with the single-lag model. The band group's
   current left ahead of the preset: 1/D made 63 % of a band step up in 1.17 ns, where the preset took 1.26 ns and
   the line's response to ``vctrl`` added 0.3 ns of dead time. In the model, stretching the band step wave up by
   1.6 brought the hop up's peak to 6 to 10 ps at 1.5 to 1.94 GHz, and the hop down's wave was within 10 % of its
   best already. The turn-off resistor of each band group went from 0.5 to 6 kohm, and the band step up now makes
   63 % in 1.80 ns at tt. The model's hops from the measured waves then peak at 10.0 ps up and 9.0 ps down at
   1.52 GHz, and 6.6 and 7.9 ps at 1.94 GHz.

Hop down against the model after the pump mend
   With the pump's hold mended, the hop up agrees with the model within 14.3 % at tt, 10.4 % at slow and 17.1 % at
   fast, but the hop down still differs by 36.4, 32.1 and 25.9 % (make hop, schematic). In each hop down the
   transistors' error falls by about 7 ps within 2 ns of the strobe's end while ``vctrl`` stays within 4 mV (tt).
   When the strobe ends, the buffer input's gate charge moves from V_dn onto the V_up tap, which jumps by 11.5 mV,
   and the ladder carries it to V_lo (+8.9 mV) and to ``v_ref`` (+4.6 mV), which recover over more than 5 ns. The
   V-to-I takes its references from those two taps, so the tail current and the line's delay move with ``vctrl``
   held, a path the model does not have. ``vc_window`` now has two ladders of the same segments: the preset
   switches take their taps from the first, and the comparators and the V-to-I theirs (``v_lo``, ``v_ref``,
   ``V_hi``) from a copy with no switch on it, for 25 uA more from vdd. The window deck at tt shows the cold-start
   preset 1.63 mV from the quiet V_lo 8 ns into the strobe, against 5 mV. The hop down now differs from the model by
   17.7 % at tt and 17.3 % at slow, and by 21.6 % at fast (hop up 11.8, 9.3 and 17.9 %), make hop by hand on the
   schematic. At fast the largest difference, 4.1 ps of a 19.2 ps shift, comes 5.3 ns after the strobe, where the
   transistors' error falls faster than the model's; a slope of 1/D against x that is not constant within a band
   is a likely cause, which the model, taking 1/D as linear in x between a band's ends, does not carry. Not
   measured yet. The hop bench's CPU fell to 10.3, 7.2 and 11.1 core-minutes (tt, slow, fast), of which 7.2 at tt
   are gear reruns after time-step stalls.

Hop against the model with the two paths joined
   The third attempt on hop_agreement followed the guess that the model filters each hop path apart and
   multiplies them. A band step and a change of ``vctrl`` join in the tail current (the band groups' cascode
   drains), and the line's lag after that join acts once on the product of the band share and the V-to-I share,
   while the band step wave and the ``vctrl`` responses each carry it. The model now reads the tail current in the
   staircase of step responses, fits the lag after the join to the two band steps, and adds the difference of the
   product filtered once and the two filtered shares multiplied (``doc/model.rst``). With it came the detector
   and pump figures from the line's own edges (see Model's static offset from ideal edges).

   The measured lag after the join is short. It makes 63 % in 16 to 30 ps (hop bench, 4506856), since the tail
   current reaches 63 % of a band step in 1.48 to 2.85 ns and the line's 1/D within 0.12 ns of it. Nearly all of
   the line's lag lies ahead of the join, in the V-to-I and in the band groups' gate ramps. The product of the
   two measured waves is therefore nearly exact, and the join term moves the model's shift by 0.12 to 0.29 ps.
   The estimate of 4.7 ps took the lag of z, the tail current and the replica as lying after the join.

   At slow the transistors' shifts matched those of the run on main to the last digit, so every change below is
   the model's. The model with the join term off comes from the same runs, their saved shifts and block figures
   played through the model again with that term held at zero.

   ==========================================  ===============  ===============  ===============
   hop_agreement up / down (%)                 tt               slow             fast
   ==========================================  ===============  ===============  ===============
   pump bench's detector, paths apart (main)   19.9 / 18.1      15.6 / 16.0      27.4 / 28.0
   own edges, paths apart                      20.6 / 21.4      9.9 / 14.2       25.4 / 27.3
   own edges, joined (4506856)                 21.1 / 21.7      9.7 / 14.1       25.9 / 26.5
   ==========================================  ===============  ===============  ===============

   The first row is from the hop bench on fefbd3a, the last from the hop bench on 4506856, and the middle one
   from the runs of the last row (extracted line). The worst figure falls from 28.0 to 26.5 %, of which the
   detector's own edges give 0.7 points and the join 0.8 points at fast, while the join costs 0.3 to 0.5 points
   at tt. The joined model is kept.

   The largest differences now lie 1.4 to 2.5 ns after the strobe at tt and fast, on the front of the shift,
   where the band step and the preset race. At fast the transistors' error leads the model's by about 0.3 ns
   there (hop up: -9.21 ps against -5.33 ps 1.42 ns after the strobe, -11.87 against -9.89 ps a cycle later),
   and at tt the model dips by 3 ps for two cycles of the hop down where the transistors hold. Past 3 ns the
   two stay within 2.5 ps. The limit, 20 % of a 13 to 15 ps shift at fast, asks for the race of the band step
   (1.4 to 2.3 ns to 63 % at fast) and the preset to be modelled within about 0.2 ns, which waves measured apart,
   one at held ``vctrl`` and one at a held band, do not give.

   The guess that 1/D is not linear in x within a band was measured with ``benches/line_curve.py`` at fast, each
   hop's new band at its own clock (extracted line, 4506856). 1/D lies on its chord between x = 0 and 1 within
   0.17 ps (band 2 at 2.248 GHz: +0.07 ps at x = 0.15, +0.17 ps at 0.5, +0.09 ps at 0.883; band 1 at 2.480 GHz:
   0.00, +0.17 and +0.11 ps), and its slope between the points stays within 0.980 to 1.012 of the chord's. The
   landing points of the hops are off by 0.07 and 0.11 ps, and a loop gain 2 % off moves the recovery by under
   0.2 ps, far below the 3.9 to 4.0 ps open at fast. The guess is dropped.

Band override written during the register reset
   The first lock run from preset codes (design parameters, 1.5 GHz, band 2)
   made its cold start in band 0 with the override set to band 2. The BAND and CTRL writes came on the first two
   ``reg_clk`` edges after ``rst_n`` rose, while the ``reg_clk`` reset synchronizer still held the register port
   in reset, so both were dropped. The run now waits three ``reg_clk`` cycles after the release before it writes,
   with ``clk_ctrl`` still stopped and ``clock_lost`` high, and the cold start then comes in the written band
   (lock after 0.341 us, 32 cycles).

Assertion rewriting of every import
   A simulation with no runs at all took 7.4 s of CPU. cocotb 2.1 rewrites the asserts of every module it imports
   unless ``COCOTB_REWRITE_ASSERTION_FILES`` says otherwise, and with ``PYTHONDONTWRITEBYTECODE`` set it does so
   again on every start, so importing ``scipy.signal`` inside vvp took 7.0 s of CPU against 1.6 s outside. The
   rewriting is now limited to the bench's own modules in ``benches/logic``. The empty simulation takes 3.1 s, and
   the logic bench's CPU time fell from 38.7 s to 22.5 s with the same 18 cases passing.

Core step cost with a wave active
   With the preset and band-step waves of the model under change, ``Core.clock_cycle`` costs 1.4 ms a ``clk_ctrl``
   cycle once a band step or preset has happened, against 0.25 ms before any (tt parameters)
   and 0.30 ms for the committed model. In a profile of 4625 cycles, ``share_at`` (``np.interp`` on the wave's
   lists, converted on every call) took 4.4 s of 7.5 s. The closed loop's own cost (cocotb, Icarus and both
   clocks) is about 0.17 ms a cycle, of which the two clocks alone take 0.05 to 0.07 ms. At tt the runs take about
   46 000 ``clk_ctrl`` cycles (110 s of CPU with the slow step). The model now converts each wave to float lists
   once, reads it by bisection, and drops a band step's wave once past its end.

Drift clocks
   The ramps now run at the middle of each range of clocks within 1.5 to 2.0 GHz at which the search at -40 C ends
   in a band that the lock point leaves before 125 C, so that both ramps must hop. At tt these are 1.520 and
   1.9375 GHz (search bands 3 and 2, one hop each way). The ends of the range are no longer run when such clocks
   exist: at 2.0 GHz the -40 C lock point sits on band 1's V_hi (x = 1.00), and no ramp there hops.

Pump hold
---------

Pump hold wound up the servos
   ``pd_hold`` pulled the sink common node towards vdd and the source common node towards ground. At tt, 2.0 GHz,
   x = 0.5 and zero error the sink common node sat at 0.60 V instead of 0.30 V through the 16 held cycles, the late
   servo output rose from 0.49 to 0.60 V and ``late_gate_p`` fell from 0.59 to 0.39 V. After release the sink
   common node dropped to 0.06 V, and the charge per cycle was +2.6 to +3.3 fC above its value before the hold for
   ten cycles, then -1.4 fC for twenty more (detector and pump with a ``pd_hold`` pulse). The hold now picks,
   through series selects, whether each common node feeds its steering pair or a held copy of the pair whose
   switch drains into a supply. The pair that is not picked has its tap tied to a quiet copy of the dump level, so no common node, gate
   node or servo moves with the hold.

Hold by drain steering through pass gates
   Pass gates between the switch drains and ``vctrl``, steered to the dump node while held, left the servos alone
   but put their channel charge on ``vctrl``. With 4 um and 8 um devices that was +2.8 fC at the start of a hold
   and -0.8 fC at its end (tt, pump alone), and at slow the 4 um gates dropped up to 170 mV, so the source current
   fell to 112 uA at V_hi + 50 mV against 171.8 uA before. A switch on ``vctrl`` can't be both small enough for the
   charge and wide enough for the current, so the selection moved to the switch sources.

Floating and weakly tied taps
   A select that opened before its tap's tie closed left the tap floating. The select's channel charge and gate
   edge lifted the source tap to 1.04 to 1.13 V, and the source switch then ran 90 uA into ``vctrl`` for 40 ps,
   +3 to +4 fC at the start of a hold. Ties that close on the selects' opposite edge, from the same drive lines,
   fixed it. An idle held tap left floating crept 60 mV in 2.5 ns as its gate pulsed, which changed the load on
   ``late_gate_p`` and gave a tail of 0.3 to 1 fC over four cycles after release. Both idle taps are now tied.

Idle taps tied to the dump node
   Tied to dump, the taps' charge at each hold edge moved the dump node by up to 12 mV, and the dump shift and servo
   input gates carried it into ``vctrl``, -0.45 fC and +0.73 fC in the two cycles around the release (tt, a 0 V
   probe in series with each gate). A 1.8 pF dump capacitor cut this to -0.13 and +0.25 fC. The taps are now tied
   to rest, a node fed from dump through 50 kohm with 1 pF, so the edge charge reaches dump over 50 ns.

Held switch draining into the dump node
   With the held switch's drain on dump, the net charge of each held cycle went into dump instead of ``vctrl``. At
   20 ps of error that is 7 uA, and the dump servo moved dump by 4 mV through the hold and 2.3 mV the other way
   after it, which left a tail of -0.10, -0.09 and -0.07 fC after release (tt, -20 ps). The held switches now drain
   into vdd and vss. The held dump still drains into dump, so dump carries the same current held or not.

A select on each switch raised the idle leakage
   The first working hold put a select on each switch and an always-on select in each dump leg. In idle the dump
   carries the whole current, so its select drop lifted the gate levels while the idle switch's tap, which carries
   nothing, stayed at the common node. At tt and 125 C ``late_gate_p`` rose from 0.502 to 0.553 V with the sink tap
   at 0.297 V, and ``early_gate_n`` fell by 61 mV against its tap. The idle pump's leakage into ``vctrl`` at 125 C
   (``leak_hot_na`` of the pump deck) rose from 148 to 925 nA at tt, from 205 to 1883 nA at slow and from 215 to
   532 nA at fast. At slow, which runs at 125 C, that is 0.94 fC a cycle at 2.0 GHz, and the pd_pump bench read an
   offset of 5.6 to 6.8 ps with three charges of the wrong sign, against 1.2 to 2.6 ps before. Its gain fell from
   184 to 187 uA to 164 to 168 uA. One select now feeds each steering pair, so the switch and its dump share a tap
   as they shared the common node before. The leakage is 181 nA at tt, 256 nA at slow and 244 nA at fast, and the
   offset at slow 0.82 to 1.15 ps.

Recovery of the common node at release
   The tap that joins its common node comes from the rest level, about 0.3 V from the sink common node. Without
   compensation the first cycle after release lost 1.3 fC (tt, per-switch selects). Precharging the tap from a
   reference needed a window that at slow ran into the next pulse. Capacitors on the common nodes driven from the
   select lines worked at release but doubled the disturbance at the start of a hold. Capacitors from each tap to the
   opposite select line act at both edges. With the pair selects the first cycle after release moves by about -0.012
   fC per fF of sink capacitor at tt, slow and fast alike, and by +0.035 (tt), +0.058 (slow) and +0.023 fC (fast) per
   fF of source capacitor, so the source capacitor sets the spread between corners and the sink capacitor its centre.
   11 fF and 23 fF gave +0.03 fC at tt, +0.26 fC at slow and -0.11 fC at fast at zero error. The pump now has 5 fF on
   each sink tap and 19 fF on each source tap.

Charge after release
   With the pair selects, 5 fF and 19 fF, the first cycle after a 16-cycle hold is within 0.18 fC of a run without
   hold at tt, slow and fast and at 0 and +/-20 ps (tt -0.04 to -0.05 fC, slow +0.05 to +0.18 fC, fast -0.14 to
   -0.18 fC, worst at -20 ps). From the second cycle on it is within 0.017 fC. The held cycles carry -0.13 to
   +0.10 fC and the cycle before the hold edge is within 0.033 fC (detector and pump with a ``pd_hold`` pulse).

Hold edge inside a pulse at slow
   At slow the bench's ``pd_hold`` edge falls in the tail of a pulse. Ties driven from ``pd_hold`` itself kicked the
   source tap up by 30 mV through their gates while the tail still ran, and that cycle took +0.36 fC (+0.52 fC at
   +20 ps). The ties now switch on the select lines, two gates after ``pd_hold``, and the cycle is within 0.03 fC.

Block figures after the hold mend
   The pump deck as signoff runs it gives 175.5 to 178.3 uA source and 177.4 uA sink at tt, 171.2 to 176.3 and 175.8
   to 176.0 uA at slow, and 178.1 to 180.5 and 178.9 uA at fast, with a mismatch of 1.05, 2.64 and 0.85 % and 0.876,
   0.962 to 0.967 and 0.794 pF on ``vctrl``. The pd_pump bench reads an offset of 0.92 to 1.15 ps at tt, 0.82 to 1.15
   ps at slow and 0.24 to 0.34 ps at fast, a gain of 171 to 177 uA against 182 to 187 uA before at tt and slow, no
   wrong sign and no start-up failure. Its CPU time is 202 s at tt, 230 s at slow and 228 s at fast. The cold start's
   first step is 1.126 of one early pulse at fast, 1.5 GHz (0.084 before) and 1.050 at tt, 2.0 GHz, with ``vctrl``
   0.71 and 0.95 mV from V_lo when ``pd_en`` rises. No transient of these runs exceeds a device rating.

Detector and pump bench, start-up pairs and run time
----------------------------------------------------

Detector and pump bench over its CPU budget
   The bench took 14 core-minutes over tt, slow and fast in CI, against 10, before the start-up pairs were
   added, and the sixteen start-up runs cost another 298 s at tt (16 to 18 s each). By hand at tt the three
   charge runs took 80, 92 and 89 s. Four changes bring the whole bench, start-up pairs and the line point
   for the shortest delay included, to 164.5 s at tt, 190.9 s at slow and 186.9 s at fast, 9.0 core-minutes,
   in the sign-off runs of ``signoff sim`` with two to four other simulations on the 8 cores (schematic):

   - The detector and pump run together at mid-window only. At V_lo and V_hi the pump runs alone (7 to 10 s),
     driven by B sources that play back the detector outputs and nbias of the mid-window run.
   - Each error is measured in its third cycle alone instead of the mean of its third and fourth, and the
     return to zero error between the early and the late side lasts 3 cycles instead of 6, so a run holds
     57 cycles instead of 68.
   - The sixteen start-up cases run one after another in one run (60 to 75 s), with pd_en low for 0.7 to
     1.3 periods between them.
   - The kit's thermal and substrate nodes are left out of the transients' initial clamps. Clamped, they sent
     each operating point to gmin stepping (5.5 s against 0.8 s at tt); free, they settle within 0.09 K of
     the detector power-up's temperatures, and at tt and slow the charges moved by at most 0.0001 fC, the
     offsets by 0.0004 ps and the reset widths by 0.003 ps.

   Against the bench before, with a run of the whole pair at each level, every charge lies within 0.06 fC,
   every gain within 0.34 % and every offset within 0.062 ps (tt, x = 1), at each corner and level. The
   playback alone moved the charges by at most 0.02 fC and the offsets by at most 0.076 ps. The model's
   figures (five errors) at tt and mid-window moved by 0.07 % in gain and 0.0024 fC at zero error, and
   model_figures at three levels takes 69 s of CPU at tt.

   Tried and not kept:

   - a 10 ps maximum step: 5953 time points against 7800, but the same CPU time (57.6 s against 57.9 s at
     tt) and the offset 0.065 ps lower;
   - a shorter warm-up: the zero-error charge still moves by 0.005 fC a cycle (0.03 ps of offset) at the end
     of the 30 cycles at tt, so the offset follows the warm-up's length;
   - measuring each error in its second and third cycle: the charge at -40 ps came 0.054 fC low and the gain
     0.9 % low at tt (read from the cycles of the run before), since the charge still creeps by 1.2 % from the
     second cycle after a step of the error to the third.

Pump playback without nbias
   The first playback drove only the four detector outputs and kept the bench's own nbias diode. Every
   charge came about 0.1 fC low (zero-error charge -0.280 against -0.179 fC at tt, mid-window), because the
   detector's tails, which share nbias with the pump's sink, put a ripple on it that the pump alone does not.
   nbias is now played back too, and the playback at the recorded level is within 0.012 fC of the run it
   replays.

Pump playback from PWL sources
   PWL voltage sources set a breakpoint at every recorded point, which cut the pump's time step below 1 ps
   (44491 points against 9314 in the recorded run) and cost 47.5 s, half the recorded run. A B source's pwl
   of time sets no breakpoints; the same playback took 8.1 s and gave charges within 0.005 fC of the PWL
   sources' run.

Start-up cases missed their first pair in one run
   The first schedule raised pd_en in the period before the falling reference edge at m + 1.5 and lowered it
   at m + 2.4. At phases 0.3 and 0.45 the mask did not set on that edge but on the next one, as in the
   separate runs (first pulse 820 to 920 ps after pd_en at tt), so the pair came after pd_en had fallen and
   eight of sixteen cases failed at tt and at slow. pd_en now rises at the case's phase after the reference
   edge that opens the case, so the pair comes at the first or the second reference edge after it, both
   before pd_en falls.

Start-up cases in one run against separate runs
   Every case but the first came 1.9 to 3.8 ps earlier after pd_en than in its own run, and its pulses up to
   1.0 ps narrower. The shift is the same with four periods per case (pd_en low 1.6 to 1.9 periods) and
   appears in the first case too when the clock runs 20 periods before it, so it comes from how long the
   clocks have run, not from the cases before. The late-early width differences, which the check judges,
   moved by at most 1.3 ps (tt, -40 ps) against tolerances of 5 to 23 ps. No case failed either way at tt
   (150 ps minimum delay) or at fast (134.4 ps, measured).

Capacitance on vctrl in the pump deck
   The pump deck reads the capacitance of an idle copy of the pump on vctrl at 20 MHz, its DC level held
   through a 1 H choke: 0.8761 to 0.8764 pF at tt, 0.9605 to 0.9613 pF at slow and 0.7942 to 0.7943 pF at
   fast (V_lo, mid-window, V_hi). With the integrator at a quarter of its area (the planted fault) it reads
   0.2688 to 0.2690, 0.2923 to 0.2932 and 0.2475 to 0.2476 pF. The deck now takes 3.8, 4.6 and 8.3 s at tt,
   slow and fast, against 1.7, 2.1 and 3.8 s with the current sweeps alone, where the fault's run of the model
   bench took 20 core-minutes.

Interpolator and block benches
------------------------------

Interpolator bench slow at the fast corner
   At the fast corner the interpolator bench took about 1100 s of CPU and the 2.0 GHz half once hit its time
   limit. Dynamic gmin stepping failed on the bench's MOS tails in every run below 0 C, and its fallback took
   about 1900 iterations a run against 330 for source stepping, which fails at tt and slow. The deck now uses
   source stepping below 0 C only, and starts the 2.0 GHz chain tuning from the tuned 1.5 GHz current. The
   fast 2.0 GHz half takes about 210 s, and the per-code delays agree with the old deck within 1 fs.

Vectors lost between runs of a deck
   ``destroy all`` deletes every vector created while a run's plot is current, and ``<`` in a ``let`` line is
   read as a redirection, so the first reworked interpolator deck lost its results between runs. Every vector
   that must persist is now created before the first run, and comparisons use ``lt``.

Too few settle cycles in the interpolator bench
   Taking the reference edge from the third cycle instead of the fourth moved the code delays by 1.3 to 1.7 ps
   and the fast 1.5 GHz DNL from 0.218 to 0.232 LSB, so the bench keeps four cycles.

Stale capacitance in the interpolator input bench
   A failed AC run left the previous code's input capacitance in place, which would pass unseen. Each code's
   value is now cleared before its run, and the bench checks that the selected octant line is high.

Interpolator code steps
-----------------------

Binary lane thrown at an octant boundary
   The binary-weighted lane moved both of its buses to a new phase at every octant boundary while their weights
   flipped, and its averaging decoder drove several select lines to one level when two or three octant bits
   changed. Stepping 16 to 15 at tt and 2.0 GHz threw the lane by 16.7 LSB for three cycles (doc/images/pi_step.png,
   from tools/plot_pi_step.py on the schematic), and its octant switches passed their 1.6 V Vce rating. The lane
   now has an even and an odd bus, each on a 4:1 selector, and 16 thermometer units between them, with the fine
   code reflected in every other octant. A step of one code moves one unit, and at a boundary the whole current
   sits on the phase that both octants share.

Weight line kicked the lane against its step
   A falling weight line coupled about 4 fC into its bus through the steering switch, and every step down moved
   the lane 0.3 LSB the wrong way in its own cycle. A half-size device on each bus, gated by the opposite line,
   returns the same charge, and the kick is gone.

Select moved with its weight
   With the selects decoded straight from the code, the unit that came back to a bus at an octant boundary (16 to
   15) landed on the old phase while the select was still moving, and threw the lane by 2.3 to 2.9 LSB at tt and
   2.0 GHz, with a select driver of drive 2 in the lane. The controller now moves a select only while its bus
   carries no weight and in a cycle of its own, one clk_ctrl cycle before the weight step that needs it, and the
   lane needs no select driver. The worst step is then 1.1 to 1.7 LSB, within half an LSB after one or two cycles.

Jump of many codes
   A register write that jumped several codes moved a select while its bus carried most of the current, the bus
   collapsed while the old and new bases crossed, and the new switch saw Vce 1.75 V. The controller now slews a
   written code one step a clk_ctrl cycle, the shorter way round, so the lane never jumps (68 clk_ctrl cycles at
   worst).

Idle bus
   A bus without weight floats up by some 0.35 V, and with no sink at all the first unit that came back read
   0.4 LSB short on its own step and 0.7 LSB long on the next. A 1.8 uA sink on each bus held it, but put that
   current on the idle bus's old select and moved the boundary codes by 0.2 LSB. A 0.4 uA sink does both jobs:
   the largest DNL at tt and 2.0 GHz is 0.08 LSB.

First unit after a select move
   The interpolator bench first moved a select two cycles before its weight. The first unit on the newly selected
   pair then read up to 0.38 LSB long three cycles after its step, because the select line and the pair's emitter
   were still settling. Eight cycles give 0.08 LSB, so the DNL bench moves a select eight cycles ahead. The
   controller gives a whole clk_ctrl cycle (16 periods), and the code-step bench keeps two as the harder case.

Lane deck operating point
   With the new lanes, the interpolator deck's operating point failed with NaN in its first Newton steps. The lane
   decks run with the shunt that the whole-IP decks use (``rshunt=1e15``). A deck of ten lanes, one for each
   location of the code-step bench, also failed its operating point at tt and 1.5 GHz, and loaded each tap with ten
   input stages. The bench now runs four lanes a deck, as a phase buffer drives four.

Whole IP operating point with the new lanes
   The loop bench's in-lock run for power solved the core and the four lanes in one operating point. With the new
   lanes, dynamic gmin stepping ended at tt in a state with every block's supply near 0.04 V, and the run failed
   on the output cascodes' Vce of 1.96 V at time zero. Leaving the lanes out of that operating point left their
   outputs floating, and it then failed outright. The lanes now join the core for the transient only, whose own
   operating point solves them around the held core (130.9 mW at tt, every lane toggling).

Interpolator bench run time
   The DNL bench walks four lanes through a quarter turn each, one code every three cycles, instead of one run a
   code group. The code-step bench runs three decks of up to four lanes a clock. Both run at 40 time steps a
   cycle. Against 50, the worst excursion at tt and 2.0 GHz moved by 0.001 LSB. The DNL walk drives its lines from
   a PWL through a drive-1 buffer's 3 kohm instead of the buffer itself, 35 % less CPU. Together the two changes
   moved the largest DNL at tt from 0.138 and 0.087 LSB to 0.154 and 0.123 LSB (1.5 and 2.0 GHz). Each code is
   read three cycles after its step, so the figure carries this much of the lane's settling and the numerics.
   Transistor self-heating settles over far longer, which the earlier per-run sweep held settled. How much that
   moves the DNL has not been measured. The chain is tuned in a deck with the lanes drawn, because a lane's input
   stage loads its tap less when it drives no lane: tuned without them, the lane deck's chain was 0.75 to 1.0 ps
   short of half a period, and the bench failed its 0.5 ps check in CI.

Monitor clock inverter past its rating at fast
   At the fast corner with 50 steps a cycle, the monitor deck failed on Vds 1.60 to 1.61 V at the clock inverter
   (``xm_ck_n``) on the falling edges of ``ck``. No solution point reached 1.6 V: the highest stored point on
   ``ck_bar`` was 1.304 V, and a run at 500 steps a cycle peaks at 1.3105 V. The excesses came from trial points
   that the simulator rejected. ``ck_bar`` had under 1 fF and a time constant of about 1.3 ps against a 13.3 ps
   step, so the trapezoidal rule overshot by about 0.35 V. Alone, the inverter rang with alternating signs from
   point to point, and with 1 to 5 fF on the node, or with gear, it did not. The node now carries a 2 fF wire
   estimate. The kit model's rating check prints on every evaluation, rejected trial points included, so the
   benches' rating check can fail on a voltage that no solution had. It stays as it is, because it errs on the
   safe side.

Monitor deck load and run time
   The monitor deck's receiver now drives a stage of the line's own design, biased by a copy of the line's tail
   diode and cascode, instead of a 2 mA phase buffer, which moved the trips by +12.3 ps (level) and +33.6 ps
   (balanced) at tt. The stopped-clock runs end once ``clock_lost`` passes half of vdd. The running-clock run
   lasts the start-up plus the slower measured trip (47.3, 53.5 and 40.8 ns at tt, slow and fast), because from
   40 ns on the monitor repeats each divided cycle within 0.1 mV and a false trip needs a whole trip delay. The
   deck runs with gear at a tenth of a cycle. It is within 6 ps of trap at 150 steps a cycle at every corner, and
   takes 3.9 core-minutes over three corners, against 5.7 to 6.4. With the line stage loading it, the receiver's
   input npn13G2 stalls the time step on some step paths (trap at tt, gear at fast with 5, 9, 12 or 25 steps a
   cycle). Three stalled runs passed with the receiver's self-heating off. The stall is not mended, and the step
   now used is one on which no corner stalls.

Monitor deck operating point at fast_wcs
   At the fast_wcs crossing (ff, 1.26 V, -40 C, wcs passives, bcs npn13G2) the monitor deck found no operating
   point in any of its three cases, after dynamic gmin, true gmin and source stepping (crossings run on commit
   8793352). The deck of commit 138986f, whose receiver drove a phase buffer in place of the line stage, had
   solved there. The operating point solves with the resistors at bcs or the npn13G2 at wcs, and fails with the
   capacitors alone at bcs. Nodesets on the 105 circuit nodes of the bcs-resistor solution let it solve at
   fast_wcs, and the deck then gave 26.6 ns (balanced), 49.2 ns (level) and no running trip, with no rating
   line. A solution exists, so the stepping loses it and the circuit is not at fault. The deck is not mended
   yet. Nodesets on the few nodes that decide it, or a retry from the bcs-resistor solution, should mend it.

Hop figures from trap and gear
   Two clean-clone CI runs on the same hop circuit gave different hop figures at tt and fast. In the run of
   e553454 the hop up at tt stalled and ran again with gear. In the run of 9eb0c71 the hop down did. The
   largest model difference moved from 11.8 to 14.4 % (hop up, tt) and from 17.9 to 20.2 % (hop up, fast). The
   integration method that a stall chooses therefore moves hop_agreement by up to 3 points. Why the stall
   moved between the two runs has not been found.

Trapezoidal integration in the whole core
-----------------------------------------

Divider latches diverged under trap
   In the clean-clone CI run of commit 7226bad the loop bench's settling run at tt and 1.5 GHz stopped 3.02 ns
   into its transient with node voltages of 3.9 to 6.1 V, 'The temperature limiting function received NaN', a
   singular matrix at ``xpd.xr_fb_follower_p``'s internal node and 'Timestep too small' at
   ``xmon.xq_reference``, and ran again with gear. The hop bench's hop down at tt did the same 18.03 ns into
   its run (this work, before the fix). The settling deck stopped at 3.1 ns repeats the stall in 10 s. Every
   accepted point up to the last one, 3.0232 ns, lies within the supplies. The kit's MOS rating check prints on
   every evaluation, so its lines trace the rejected Newton iterates. In the first iterate that left the
   supplies, the tails of ``xd3``'s clock pairs (``master_tail`` and ``slave_tail``, the NMOS tail drains)
   stood at -3.5 V while every other MOS terminal was in range, and the next iterates swung them and ``xd2``'s
   tails to between -40 and 3500 V. With ngspice's debug output, KLU first lost its pivot at the intrinsic
   base of ``xd2.xq_slave_dp`` and then of ``xd2.xq_master_hn`` (equations 1683 and 1704, numbered in
   ngspice's setup order, which the singular node it names at the end confirms). Then an npn13G2's temperature
   became NaN, every retry started from it, and the device and node that ngspice names are simply the first in
   its lists.

   The stall needs the npn13G2 self-heating. With it off in the three dividers (a test only), 20 runs of the
   same deck with the maximum step scaled from 0.90 to 1.09 all passed, against 4 stalls at 3.023 ns with it
   on. A divider alone, clocked from an ideal source, stalled in 29 to 33 of 40 such runs with all of its
   npn13G2 self-heating or any one of the four tried alone, and in none without, although its Newton iterates
   left the supplies in both cases. A diverging iterate is rejected harmlessly until a self-heating device
   turns it into a NaN temperature.

   Each latch's switched emitters (``master_sense``, ``master_hold``, ``slave_sense``, ``slave_hold``) meet two
   emitters and a collector and nothing else. When the clock pair switches, one of them goes from a conducting
   junction to a few fF of junction capacitance, and the trapezoidal step's Newton iterate on it and on the
   tail below diverges. ``div2_cml`` now carries the 5 fF wire estimate of a local net on each of them. Then
   none of the 20 scaled runs stalled at 3.3 ns, none of 8 runs to 40 ns (the four that had stalled among them),
   and no rejected iterate printed a rating line. Tried and not kept, as stalls in the 20 scaled runs to
   3.3 ns: 5 fF on the level-shift followers' emitters (11, at 1.69 to 3.05 ns), 20 fF there (12), 5 fF on the
   master outputs (9), 20 fF on the tails (4, at 0.38 ns), trap with ``xmu`` 0.49 (6), ``itl4`` 5 (4, the same
   runs) and a 1 pS shunt in the transient (2). The divider alone from an ideal clock source still stalls in
   16 of 40 runs with the estimate, so a deck that drives a divider from an ideal source needs more.

   The detector's flip-flops are latches of the same kind. With the divider mended, the hop bench's hop up at tt
   stalled 1.578 ns into its run, as the first pulses after ``pd_en`` switched the detector and the pump, and
   20 runs of that deck with the maximum step scaled from 0.90 to 1.09 stalled in 6, with the first iterates
   out of range at the feedback flip-flop's slave tail or the pump's replica taps. With 2 fF on each of the
   detector's 32 switched emitter nodes none of the 20 stalled, and with 5 fF none either, but 5 fF widened the
   detector's pulses by 3 ps and moved the loop's static error at tt and 1.5 GHz from 0.16 to 0.77 ps. ``pd``
   now carries 2 fF on each, the smaller estimate of a local net, and ``div2_cml``, whose timing no figure
   reads, 5 fF.

   With both estimates (extracted line, this work, commit 1268ec7) the settling run at tt and 1.5 GHz
   integrates with trap to the end in 230 s, against 377 s for its gear rerun before, and the hop bench
   at tt runs both hops with trap. The table gives the loop's figures before (gear, after the stall) and after,
   and with the divider's estimate alone.

   ====================================  ==============  ==============  ==============
   loop at tt, 1.5 GHz                   before          divider alone   both
   ====================================  ==============  ==============  ==============
   first error                           47.87 ps        47.50 ps        47.51 ps
   model difference                      8.99 %          8.60 %          7.45 %
   held cycles                           123             123             123
   static phase error                    0.162 ps        0.186 ps        0.456 ps
   spacing error                         1.41 ps         1.31 ps         1.60 ps
   ====================================  ==============  ==============  ==============

   The divider's estimate moves the loop no more than the integration method does (gear gives every phase edge
   within 0.35 ps of trap, line notes, time step stalled in the slow line sweep). The detector's estimate is
   a design change: its pulses widen by 1 ps and the static error rises by 0.27 ps, far inside its 15 ps. In the
   first 10 ns of the settling run at slow and fast, both before and after integrate with trap, and the
   per-cycle phase errors differ by 0.44 and 0.36 ps at most, ``vctrl`` by 1.2 and 0.9 mV at 10 ns. The hop
   bench at tt moved from 13.72 / 13.58 ps (up / down, the hop down on gear) to 14.24 / 12.86 ps, its null hop
   from 0.43 to 0.38 ps and the model difference from 20.3 / 19.4 % to 21.9 / 18.7 %, within the 3 points that
   the integration method moves it (hop figures from trap and gear). The hop up also fired 4.6 ns later, since
   the divider now comes up in the other half of its ``clk_ctrl`` period.

Stalls left at the slow corner
   The hop bench at slow (this work, after both estimates) still fell back twice. Its hop up stalled 1.255 ns
   into the run, at ``pd_en``, with the detector's latch tails (``order``, ``mask``, ``ref``) the first
   iterates out of range and an npn13G2 temperature NaN as above, so the detector's other switched emitters
   (``hold_pair``, ``late_pair``, ``early_pair``, ``reset_gate``) or a larger estimate are the next to try. Its
   hop down stalled at 7.735 ns in the receiver's input npn13G2 with no iterate out of range and no NaN, the
   stall of the receiver's input that the line and monitor notes describe. Both ran again with gear, which
   the bench printed.

   ============================  ==============  ==============  ==============  ==============
   hop bench                     slow, before    slow, after     fast, before    fast, after
   ============================  ==============  ==============  ==============  ==============
   phase shift, up               9.57 ps         9.11 ps         21.36 ps        21.89 ps
   phase shift, down             11.00 ps        10.76 ps        25.42 ps        25.03 ps
   null hop                      0.24 ps         0.91 ps         0.72 ps         0.95 ps
   model difference, up          10.9 %          16.2 %          19.8 %          20.1 %
   model difference, down        19.1 %          21.8 %          20.6 %          20.3 %
   ============================  ==============  ==============  ==============  ==============

   At fast both runs integrate with trap before and after, and the figures move by 0.5 ps and 0.5 points at
   most, the null hop by 0.23 ps. At slow the after runs are gear's, and the hop up's model difference moved by
   5.3 points and the null hop by 0.67 ps, past what the method moved them before. Whether the method or the detector's estimate
   moves them has not been separated.

Fallbacks from trap
   A whole-core transient still falls back to gear, then to gear with a 30 % finer step, when its time step
   stalls. Each fallback prints a line with the run, the method and where it stalled, and each bench ends with
   the number of runs that fell back (``runs that fell back from trap integration``). The record is a file in
   the bench's run folder, so the hop runs that run in their own processes count too. Every attempt prints its
   own time line, and ``tools/cpu_times.py`` counts the CPU of all of them.

Sign-off run time
-----------------

Hop, model and start benches against their budgets
   In the clean-clone CI run of commit 7226bad the hop bench took 31.9 core-minutes over tt, slow and fast
   against 22, the model bench 13.8 against 12 and the start bench 5.7 against 5. Each bench was run here one
   corner at a time (``tools/usage.py``, every simulation and the Python around it), on commit 7226bad with
   the fallback record (before) and on commit 1268ec7 (after), with other work on the machine (extracted
   line).

   ==============================  ==================  ==================  ==================
   core-minutes, before / after    tt                  slow                fast
   ==============================  ==================  ==================  ==================
   hop                             12.1 / 8.0          8.6 / 9.9           14.2 / 12.1
   model                           3.6 / 5.0           4.7 / 6.1           5.0 / 5.9
   start, 1.5 and 2.0 GHz          1.7 / 2.0           1.4 / 1.7           2.2 / 2.5
   ==============================  ==================  ==================  ==================

   The hop bench at tt lost its gear rerun (5.2 core-minutes with the stalled attempt). At slow the hop runs
   gained two, since the slow corner still stalls (see above), 5.4 core-minutes of the 9.9. The model and
   start benches simulate the same time as before, and their rise follows the machine's load: the model
   bench's controller runs in Icarus, which no change touched, took 20.1 s against 12.3 s at tt. Judged on the
   runs made together, the hop bench needs about 29 core-minutes without stalls, the model bench 13 and the
   start bench 5.2.

   Cut: at 125 C a line block point started from the newest point's nodesets took 3.6 to 4.0 s against 2.0 s
   for its own operating point (model bench, slow), since the hot npn13G2 fails the first Newton start either
   way, so hot line block points now solve on their own. The model bench's 14 line block operating points at
   slow took 40 s against 49 s, in the after run on a busier machine.

   Examined and not cut, since a figure needs the time:

   - the hop runs' judged 14.6 ns: at tt and fast every hop figure is reached within 6 ns of the strobe, but at
     slow (before runs) the hop up's largest shift still grows, 8.40 ps within 10 ns, 9.29 ps within 12 ns and 9.57 ps within
     14 ns, and the hop down's largest model difference comes 13.1 ns after its strobe;
   - the null window, as long as the judged time: at fast the null hop reads 0.47 ps over 6 ns and 0.72 ps over
     14 ns, the loop still settling, so a shorter window would lower the figure it bounds;
   - the wait from the arm to the ``clk_ctrl`` edge that fires the hop, 3.7 to 9.4 ns a run: the divider's
     phase comes from the operating point, and arming earlier would hop before the loop has settled;
   - the start bench's 18 clock periods: the strobes last one ``clk_ctrl`` period as in the controller's cold
     start, and the first pump step is read up to 1.04 ns after ``pd_en`` against a run that ends 1.33 ns after
     it at 1.5 GHz and 1.00 ns at 2.0 GHz;
   - the model bench's staircase holds, detector and pump table and band reruns, whose cuts the model bench
     notes below weigh.

   On commit 4506856, one bench and corner at a time, the hop bench took 7.5, 8.1 and 10.4 core-minutes at tt,
   slow and fast (26.0 against 22, no gear rerun), and the model bench's ngspice runs 3.5, 5.5 and 4.5 (13.5
   against 12, without its controller runs in Icarus, which print no time).

Model bench run time
--------------------

Model bench over its CPU budget
   The model bench took 29.4 core-minutes over tt, slow and fast in the last clean-clone CI, against 12, and
   that count left out the controller runs in Icarus (see below). By hand, with other work on the machine, one
   corner at a time took 374 s of ngspice and 52 s of Icarus at tt, 546 s and 48 s at slow and 609 s and 32 s
   at fast (model bench alone, schematic). At tt the staircase of step responses took 123 s, the
   detector and pump charge table 56 s, the eight band points 82 s, the twelve operating points of the line
   runs 37 s, the two temperature points 24 s, the period slope 20 s and the three presets 21 s. At slow and fast band 0
   ran twice, since its first clock lay more than 10 % from twice its mean delay, and at fast each band's
   first operating point, solved from the band below's, went through gmin and source stepping in 12 to 19 s.

   The CPU time of one run moves by up to half with the load of the machine: the same line point took 7.6 s
   and 11.4 s, and the unchanged detector and pump run 39.8 to 58.4 s, in the runs of this work. Each cut
   below is therefore judged on the time points of its runs or on runs made side by side, and the figures on
   the bench's own output. The figures are deterministic: the committed bench gave the same figures to the last
   digit in two runs at tt.

Controller runs not counted
   ``rtl_loop.run`` printed ``model: controller runs: cpu time X s`` without a wall time, so
   ``tools/cpu_times.py`` did not count the Icarus CPU of the model bench, 32 to 52 s a corner. It now prints
   ``model_controller_runs: cpu time X s, wall time Y s``, as ``sim.run`` does, and a test checks the printed
   CPU against the children's usage measured around a run.

OpenBLAS threads in the controller runs
   vvp's Python imports numpy, whose OpenBLAS starts a thread per core, and the model's arrays are a few dozen
   numbers. The 1.52 GHz ramp run alone took 22.5 s of CPU against 18.9 s with ``OPENBLAS_NUM_THREADS=1``,
   run side by side, and 21.8 s against 20.3 s one after the other, with the same traces to the last bit. The
   controller runs now set it.

Point runs read in cycles 3 and 4
   A line point ran eight cycles: two to settle, four measured and two more for the last measured edges to
   leave the line. In every point of the committed bench at the three corners the delay changed by at most
   0.07 ps from cycle 3 to cycle 4, while cycle 2 still lay up to 1.1 ps from it (slow, band 0, x = 1 at a
   360 ps clock), and the last edge a window needs left the line 0.28 cycles after the window at most. The
   model bench's band, temperature and period points now settle three cycles, measure two and stop one cycle
   later, six cycles in all, 24 % fewer time points (395 against 523 at tt, band 0), and a point whose two
   cycles differ by more than 0.1 ps runs again with twice the settling, as before. No point needed it at any
   corner. The delays moved by -0.22 to +0.05 ps, the most at x = 1 of band 3, where cycle 2 had not settled;
   the period slope by 0.0010 at most and the first temperature coefficient by 0.64 ppm/K at most. The
   line, loop, hop and detector benches keep the eight cycles.

Staircase start as band 1's point at x = 0
   The staircase of step responses starts from band 1 at x = 0 with the band sweep's clock for band 1, and
   until its first step at eight cycles its deck is that point's: the same source levels, clock, maximum step
   and initial vctrl. The sweep now runs the staircase in place of that point and reads the point from its first
   segment in the same cycles. Point runs of their own at the same clocks read 203.846, 261.638 and
   157.906 ps at tt, slow and fast, as the staircase's first segments did to the last digit. A first segment
   that has not settled leaves the point to a run of its own.

Period slope from band 1's own operating point
   The period slope ran after the temperature points, so its operating point started from the 125 C point's
   and took 3.4 to 13.0 s (slow, fast). It now runs as soon as band 1 is measured, from band 1's operating
   point, in 1.3, 2.9 and 2.1 s at tt, slow and fast.

Figures after the cuts
   Against the committed bench (schematic, each corner's before and after from the same netlists):

   ======================  =================  =================  =================
   figure                  tt                 slow               fast
   ======================  =================  =================  =================
   bw_min_mhz              17.3844 / 17.3613  16.7029 / 16.6406  18.3398 / 18.2950
   bw_max_mhz              19.9070 / 19.8462  18.8372 / 18.7603  20.5269 / 20.4633
   phase_margin_deg        83.367 / 83.315    79.321 / 79.463    86.472 / 86.528
   lock_time_us            0.3413 / 0.3413    0.3413 / 0.3413    0.3627 / 0.3627
   drift_error_ps          8.846 / 8.798      9.993 / 9.999      24.531 / 24.340
   drift_band_steps        2 / 2              2 / 2              1 / 1
   drift_lock_losses       0 / 0              0 / 0              0 / 0
   drift_offset_ps         1.0015 / 1.0009    2.0901 / 2.0899    0.2132 / 0.2133
   drift_ripple_mv         0.3301 / 0.3301    0.9806 / 0.9806    0.1252 / 0.1252
   cold_start_us           0.544 / 0.544      0.448 / 0.448      0.640 / 0.640
   ======================  =================  =================  =================

   The bandwidths, the phase margin and the drift error follow the step waves of the staircase, and the
   staircase follows its clock: band 1's clock moved by 0.03 to 0.04 ps with the shorter point windows, and
   the waves by up to 0.012 of their step. The committed staircase run again with its clock 0.03 ps shorter
   at fast gives bw_min 18.3328, bw_max 20.5216 MHz, a phase margin of 86.515 degree and a drift error of
   24.396 ps, against 18.3398, 20.5269, 86.472 and 24.531 at its own clock, and the same staircase with a 12 ps
   maximum step or a looser charge tolerance moved the tt figures as much (below), so these moves are the
   reproducibility of the waves, not a change of what they measure. With the committed staircase waves, the
   point windows alone move the tt bandwidths by -0.03 MHz and the phase margin by +0.01 degree.

Tried and not kept
   - shorter holds in the staircase, read from the committed run: at 0.9 of each hold the phase margin at tt
     fell by 0.32 degree and the lag rose by 4 ps, at 0.7 by 0.89 degree. The vctrl steps overshoot by 7 to
     11 % and creep back over more than 10 ns, so the waves need their holds.
   - a 12 ps maximum step in the staircase: 18 % fewer time points but only 6 % less CPU in one run at tt.
   - a charge tolerance of 1e-14 instead of 1e-16 in the staircase: 8 to 13 % fewer time points at the three
     corners and waves within 0.010 of the committed ones, but the first segment then read band 1 at x = 0
     0.14 ps long at tt and 0.11 ps short at fast against its own point run, so the start could no longer
     stand for the point. In the band points the same tolerance moved the delays by -0.06 to +0.07 ps. reltol
     2e-3 saved no time points beyond it.
   - a 20 ps maximum step in the preset runs: the waves within 0.0006 of the step in half the time points at
     tt, slow and fast, but at fast a window switch then read Vgb 1.77 V against its 1.6 V rating in the preset
     down run, and the run failed the rating check.
   - band 0's clock from its x = 0 point alone, with the design span, when the first clock lies more than 10 %
     off: one point run fewer at slow and fast. Band 0's clock became 457.5 ps at slow against 426.0 ps, both
     within the 10 % rule, and bw_min and bw_max rose by 0.44 and 0.49 MHz and the phase margin fell by 0.24
     degree, since band 0 locks at 1.95 and 2.0 GHz at slow and the model carries its delay from its clock to
     those periods on the slope measured at band 1. Where a band's clock falls within the 10 % thus moves the
     slow corner's bandwidth by 2.6 %.
   - the window and bias, and the pump, at the three levels in one run each, the levels set by ``alter``: the
     same leakages and capacitances to ten digits, but 8.3 s against 8.0 s for the window and bias, since each
     level's operating point is solved afresh.
   - operating points from scratch instead of from the newest point: at tt band 1 at x = 1 and -40 C the
     operating point failed after 14.5 s, and at fast band 2 at x = 0 took 23 s against 12 s; the band decoder's
     levels as nodesets beside the newest point's did not spare the fast corner's gmin and source stepping
     (12.0 s either way).

CPU time after the cuts
   The committed bench and the new one, run side by side at each corner so that both see the same load
   (both benches side by side, CPU seconds, before / after):

   ===================================  ===============  ===============  ===============
   runs                                 tt               slow             fast
   ===================================  ===============  ===============  ===============
   vctrl loads and pump currents        12.0 / 12.1      13.6 / 15.2      19.8 / 20.9
   detector and pump charge table       63.2 / 65.6      83.5 / 82.1      87.2 / 89.5
   line operating points                46.7 / 35.6      65.2 / 57.3      111.8 / 82.1
   band sweep                           103.8 / 63.4     124.0 / 97.7     148.2 / 115.1
   staircase                            122.9 / 126.9    122.6 / 94.5     204.3 / 181.6
   period slope                         17.1 / 14.7      26.8 / 16.1      29.6 / 23.2
   temperature points                   27.2 / 22.8      30.1 / 23.6      29.7 / 25.5
   presets                              20.0 / 21.3      23.7 / 24.5      25.8 / 27.3
   controller runs (Icarus)             51.1 / 55.3      51.8 / 53.6      47.9 / 52.0
   all                                  464.0 / 417.7    541.3 / 464.6    704.3 / 617.2
   ===================================  ===============  ===============  ===============

   That is 25.0 core-minutes over the three corners against 28.5, still twice the budget, and the budget now
   has to hold the controller runs too. The staircase's and the controller runs' times above differ between
   the two sides by load alone, since their runs are the same.

Remaining time
   What is left is set by what the waves need or by runs outside the model bench's files:

   - the staircase, 95 to 205 s a corner: 44 ns of holds at band 1's clock, which the waves need (see the
     holds above);
   - the detector and pump charge table, 63 to 90 s a corner, most of it the 45-cycle detector and pump run,
     30 of whose cycles are the warm-up that the zero-error charge needs (``benches/pd_pump.py``);
   - the controller runs, 48 to 55 s a corner, of which ``Core.clock_cycle`` takes about 0.6 ms a
     ``clk_ctrl`` cycle over the 43 700 cycles of the two ramps at tt (``dll/model.py``; keeping the vctrl
     history in float lists instead of numpy arrays saved 7 % of it with the same errors);
   - at fast, each band's first operating point, solved from the band below's newest point, goes through gmin
     and source stepping in 12 to 19 s (``dll/decks.py``, ``near_start``).

CI over its time budget
   The CI run of commit a425a6f took 385.3 core-minutes and 73.4 minutes on 8 cores, against 240 and 45. By
   bench: hop 97 core-minutes, loop 98, model 32 and the model's fault run 27, detector and pump 26, line 17,
   start 13, the interpolator deck about 34 and the monitor deck about 24. A whole-core transient costs about
   40 ms a time point (5467 equations, 3.9 Newton iterations a point, 80 % of it device evaluation), and the
   time step is set by the edges of eight phases, not by the maximum step, so the cost follows the simulated
   time. The changes, each checked at tt against the run before (schematic):

   - hop: a 15 ns lock run instead of 25 ns, a hop run that ends the judged time after its own strobe (see the
     hop notes), the two directions side by side, and a stalled run straight to gear.
   - detector and pump: a 5 ps step instead of 2.5 ps. At tt and mid-window every charge lies within 0.04 fC,
     the gain within 0.7 % and the offset within 0.02 ps of the 2.5 ps run; the bench takes 318 s against 510 s.
   - monitor deck: each stopped-clock run ends once clock_lost has passed 90 % of vdd. The rating check now
     ends a transient at the reset before the next run too, since a stopped run writes no data rows line. With
     50 steps a cycle instead of 150 as well, the trip times at tt were 47.2708 and 22.2413 ns against 47.2703
     and 22.2467 ns in about 180 s against about 490 s, but at the fast corner the clock inverter's output rang
     to 1.6 V on its edges (CI run of commit ae5d234), so the deck keeps 150 steps a cycle.
   - line runs: an 8 ps step instead of 5 ps (249.41 against 249.29 ps at tt, band 1, x = 1, 11 % less CPU),
     and each operating point after a run's first starts from the newest one as nodesets (1.6 s against 5.2 s,
     every analog node within 1 uV). The line bench takes 209 s against 283 s at tt, the model bench 386 s
     against 541 s. In the CI run of commit c888fec the line's figures moved most at the fast corner, where the
     delays are shortest: highest locking frequency 4.153 GHz against 4.194 GHz on commit a425a6f, smallest
     overlap 15.3 % against 15.9 %, largest beta 0.273 against 0.274; at tt 3.200 against 3.207 GHz.
   - start: four cycles after pd_en instead of twelve; the rows read the first pulse, 0.45 to 0.68 ns after
     pd_en. 144 s against 212 s at tt for both clocks.
   - loop: 16 ns of settling before the 112 held cycles instead of 20 ns; the loop came within the hold limit
     after 6 to 14 ns at every corner. Held cycles at tt, 2.0 GHz: 117 against 125.

   The CI run of commit ae5d234 took 325.6 core-minutes and 62.7 minutes and failed the hop bench at slow and
   the monitor deck at fast (see the hop notes and the monitor item above). With both mended, the CI run of
   commit c888fec took 296.8 core-minutes and 56.2 minutes, SIGNOFF OPEN with exit status 0: loop 92, hop 61,
   the interpolator deck about 40, model 21 and its fault run 23, monitor deck about 14, detector and pump 14,
   line 13 and start 7 core-minutes. Up to eleven ngspice runs shared the 8 cores while the hop bench ran its
   two directions; at tt the loop, hop, line and model benches took -4 to +9 % of the CPU time of the same
   benches run at one corner while designing. The loop's six runs, 72 to 91 ns of the whole core each, are set by the 100 held cycles that the lock rows ask
   for at every corner and both clocks; the budget stays open.

   Tried and not kept:

   - looser tolerances on a 15 ns loop run at tt (chgtol 1e-14, reltol 2e-3, trtol 14, or twice the maximum
     step) stalled the time step within 4 ns, at the monitor's reference npn13G2 or at the level shifter's
     follower; without the monitor, chgtol 1e-14 saved 12 % of the time points;
   - operating points with gmin stepping off: 2.8 s against 7.8 s on one line point, but of the fourteen points
     of earlier runs tried, five were still in source stepping when stopped after four minutes;
   - the loop, hop and start runs on the core without its clock monitor, which only watches the divided clock:
     the level shifter's emitter follower then stalled the time step 0.3 to 2.4 ns into all four runs tried at
     tt, so each would have run with gear;
   - the interpolator codes swept in one run, a code group every 3.6 periods: after a change of the octant bits
     the lane edges were up to 144 ps from the per-run sweep two periods later, and the other groups drifted by
     up to 1.8 ps as the transistors' self-heating followed the code, which the per-run sweep's operating point
     holds settled.

Controller flow
---------------

Both libraries of a corner read
   The first timing script named each corner's library by a pattern, ``sg13g2_stdcell_slow_*.lib``, which
   matched the 1.08 V and the 1.35 V views. The later one replaced the first, so the slow corner was timed at
   1.35 V and the fast one at 1.65 V. On a trial layout before commit b32a3ca this gave a worst setup slack of
   2.232 ns at slow and a worst hold slack of 0.004 ns at fast, where the 1.08 V and 1.32 V views give 0.430 and
   0.042 ns on the same layout. ``flow/run.sh`` now names each library file.

Synchronizer input left unconstrained
   With ``set_max_delay`` from the unclocked ports ``rst_n``, ``clock_lost`` and ``order_ok``, ``check_setup``
   still listed ``u_order_sync.stage`` as an unconstrained endpoint, since the bound reached the reset pins but no
   data pin (same trial layout). The three inputs now carry an input delay of 0 on ``clk_ctrl``, and the bound and
   the dropped hold check then apply to all three.

Crossing bound that matched no path
   The first SDC also bounded the loss catcher's flag into its synchronizer as a ``clk_ctrl`` path. OpenSTA carries
   no launch through the asynchronous set, so the exception matched nothing. It was removed, and the set itself
   keeps its bound.

Gate-level run without the probed registers
   On the synthesised netlist of the trial layout, ``successive_writes`` and ``writes_without_clock`` failed with
   "LOCK_COUNT not applied", because the first wrapper gave the LOCK_COUNT transfer no ``q``. Given one, the bench
   refused ``u_transfer_lock_count.q[5]``: LOCK_COUNT resets to 32, and synthesis mapped that bit to a flip-flop
   that resets to 0 between inverters. The wrapper now reads such a bit inverted, and refuses a register that resets
   to 1 in any other cell. All 20 cases then passed (flow bench, commit b32a3ca).

Detailed routing dominates the run time
   The detailed router takes 255 to 258 s of the flow bench's 385 to 407 s of CPU time (commit b32a3ca, by hand
   and under ``signoff sim``), four iterations from about 650 violations to none. In two trial runs before that
   commit, a placement density of 0.45 took 286 s in the router against 280 s at 0.6, so the density stays at 0.6.

Forwarded clock duty cycle
--------------------------

No lock at 45 % duty
   With ``ck_p`` high for 45 % of the period (loop bench, ``--duty 0.45``, tt, 2.0 GHz, commit d5e621e, extracted
   line), the loop never held. The lock point asks for 275 ps of line delay, in band 2, where the tail current is
   low and a stage's output does not settle within the short high half cycle. That half cycle lost swing and width
   at every stage: 60 ns into the run the differential peaks of the high half cycle were +280 mV at ``ph0``,
   +156 mV at ``ph3`` and +24 mV at ``b4``, against about -293 mV for the low half cycle at every tap, and the
   mean duty over the last 100 cycles fell from 43.4 % at ``ph0`` to 29.9 % at ``b4``. As ``vctrl`` rose the pulse
   at ``b4`` shrank faster than the line slowed, so its falling edge came earlier and the detector's error never
   rose above -33 ps. Every 20 ns the pulse at ``b4`` vanished for three cycles, ``vctrl`` fell by about 0.35 V,
   and the cycle began again, with ``vctrl`` between x = -0.50 and 1.30 over the last 100 cycles. Not fixed. A
   duty-cycle corrector in front of the line is planned and not built, so the forwarded clock must be held near
   50 % (``doc/duty_cycle.rst``). The settling runs at 45 and 48 % stalled their trap time step after 40 and 13 s
   and ran again with gear (319 and 314 s of CPU), while those at 50, 52 and 55 % ran on trap alone.

Duty error grows along the line
   At 48 and 52 % the loop locked, but the duty at ``b4`` was 44.0 and 53.9 % against 47.4 and 52.3 % at ``ph0``,
   so the 135 to 180 degree gap came out at 27.4 and 87.6 ps, where a line that passed the duty unchanged would give
   40 and 83 ps from the duty at ``ph0`` (same runs as above). The loop bench's held count, which asks all eight
   phases to be within 15 ps of their ideal place, read 0 at 48 and 55 % with the detector's error within 15 ps
   for the last 114 and 122 cycles, so the sweep reports the detector's own count beside it. Not fixed, for the
   same reason.

Phase spacing
-------------

The spacing bench (``benches/line_spacing.py``, row ``phase_spacing``) runs once for each mismatch sample at tt,
with signoff's header, which loads the kit's ``_mismatch`` model sections and sets ``.option seed``. Each run holds
the line block of ``benches/line_block.sp`` (receiver, extracted line, buffers b0 to b4 with their interpolator
input stages, the stand-ins of the detector's inputs and the divider input) with ``vctrl`` on a bench source, in
the typical band plan: band 1 at 2.0 GHz and band 2 at 1.5 GHz, the loop bench's ``FIRST_BAND``. Line runs at tt on
commit 7226bad put the lock points inside those bands at x = 0.68 and 0.78, and the search starts there. Within one
transient the control block reads the detector's delay (b0 rising to b4 falling, less half a period, as
``dll/line.py`` ``cycle_delays`` defines it) over three cycles, moves ``vctrl`` with ``alter`` and ``resume``, and
reads again, until the delay lies within 0.2 ps of half a period, after four moves at most. A search that does not
get there fails the run. The figures come from the last window's three cycles:

==========================  ======================================================================================
figure                      meaning
==========================  ======================================================================================
``error_ps``                the row: largest deviation of the eight phases (ph0 to ph3 rising, then falling)
                            from ph0's rising edge plus k T/8
``gap0_ps`` to ``gap7_ps``  mean gaps between adjacent phases, 0 to 45 degrees first
``gap_error_ps``            largest distance of a gap from T/8, the loop bench's ``spacing_error_ps``
``residual_ps``             delay less half a period in the last window
``steps``                   moves of ``vctrl`` that the search made
``offset_ps``               with ``--offset``: the delay less half a period at which the same seed's detector and
                            pump put no net charge into ``vctrl``, not a row
``error_offset_ps``         with ``--offset``: ``error_ps`` with the line moved to that delay, not a row
``lanes_change_ps``         with ``--lanes``: the largest change of a deviation with the four lane interpolators
                            added, every lane on code 0
==========================  ======================================================================================

The bench also prints the high time less T/2 of taps 0 to 4 and of the buffer outputs, which tells which stage or
buffer skews the phases. ``make line_spacing`` runs the thirty samples as signoff does, two at a time, and ``make
line_spacing_extras`` runs seeds 1 and 2 with ``--lanes --offset``.

No operating point with mismatch
   ngspice found no operating point of the line block with the mismatch models in three samples of four (seeds 2 to
   4 at 1.5 GHz): every retry of ``dll/decks.py`` failed, and a single attempt without KLU took 75 s before it
   failed at the replica's emitter. The bench now powers the line up instead: every source rises from zero over 5
   ns, with vdd ahead, and the state is read after 1 us (gear, 20 ns steps), since ``nbias`` settles through its
   filter and the gates of every tail with about 80 ns. It takes about 4 s. In seed 1, whose operating point the
   retries did find, the two agree within 0.25 mV on every node but the unclocked window comparators and the
   isolated nets of the drawn line. In seed 22 the power-up's time step stalled at the divider input's cascode, so
   a stalled power-up runs again with a ramp twice as slow and a quarter of the step.

Pairs started hot on one side
   At the clock's crossing, offsets add up along the line until pairs sit fully on one side, and the device left on
   runs up to 16 K hotter than its partner. Started from that state (runs by hand with seed 1's header at 2.0 GHz,
   ``vctrl`` held at 0.5907 V), the delay fell by 6.6 ps over 36 ns as the pairs' temperatures met, and the
   deviations moved by up to 5.7 ps. A switching pair carries the tail current in each device half the time, so the
   bench starts each pair (two npn13G2 on one emitter node, found in the netlists) at the mean of its two
   temperatures. The delay then fell by 0.4 ps over the same 36 ns and the deviations moved by 0.65 ps at most.

A power-up from the other clock's state
   Starting the second clock's power-up from the first clock's state, with ``uic`` and an ``.ic`` line for every
   node, read seed 3's delay at 1.5 GHz 8 ps short (326.2 against 334.1 ps from a full power-up): under ``uic`` the
   kit's capacitors and the npn13G2 thermal nodes start empty whatever the ``.ic`` lines say, so ``nbias`` and the
   temperatures started again from zero. Each clock has its full power-up.

meas misplaced the first edge of a window
   A ``meas ... when`` whose crossing lay within a time step of its ``td`` returned a time 0.65 ps early (seed 3,
   2.0 GHz), so the search read 250.02 ps where the waveforms held 249.80 ps. Each window's first edge is now found
   again from a quarter period before it, every later window starts a quarter period before a b0 edge, and the
   search's own readings must agree with ``cycle_delays`` on the written waveforms within 0.02 ps.

The delay overshoots after a vctrl move
   The delay follows a ``vctrl`` move with the line's lag (789 ps), then overshoots by about 20 % of the move at
   2.0 GHz and 38 % at 1.5 GHz, and recovers over 1.3 ns and then about 4 ns (seeds 3 and 4, moves of 14 to 15 ps).
   Ramping ``vctrl`` over 1 or 2.5 ns left the same overshoot. Windows three lags after each move read the
   overshoot as a slope, and the searches of seeds 3 and 4 did not converge in three moves. The wait after a move
   of m now keeps 0.6 m exp(-w / 2.6 ns) under 0.2 ps, between three lags and 6 ns, and a fourth move is allowed.
   Mismatch moves the delay at the typical ``vctrl`` by -23 to +19 ps at 2.0 GHz (11.6 ps sigma over the thirty
   samples), so the first clock's first move is large. 2.0 GHz, whose band recovers faster, runs first, and 1.5 GHz
   starts from its typical point moved by the delay excess and slope that 2.0 GHz found, which put its first
   reading -5.3 to +4.9 ps (2.4 ps sigma) from half a period. The bands' own mismatch leaves that much.

Spacing without mismatch
   Run without mismatch (commit 3224517, tt), the bench reads an error of 0.33 ps at 2.0 GHz and 0.21 ps at 1.5
   GHz, and high times within 0.3 ps of T/2 at every tap and buffer. The typical start lay 0.43 ps from half a
   period at 2.0 GHz.

Spacing under mismatch
   The thirty samples (signoff sim at tt, commit 3224517, extracted line and the other blocks' schematics) give:

   ===========================  =====================  =====================
   figure                       1.5 GHz                2.0 GHz
   ===========================  =====================  =====================
   ``error_ps``, worst          31.80 ps (seed 19)     26.37 ps (seed 19)
   ``error_ps``, mean / sigma   14.93 / 6.26 ps        11.52 / 5.19 ps
   ``error_ps``, least          2.99 ps                3.19 ps
   samples over 8 ps            27 of 30               21 of 30
   ``gap_error_ps``, worst      43.57 ps               35.12 ps
   moves, least / most          0 / 4                  1 / 3
   ``residual_ps``, largest     0.190 ps               0.199 ps
   ===========================  =====================  =====================

   Seed 19 at 1.5 GHz has gaps of 87.50, 96.21, 98.08, 39.77, 96.10, 84.89, 82.68 and 81.45 ps against 83.33 ps,
   and ph3's rising edge 31.8 ps late. Its taps' high times, less T/2, are -7.3, -8.7, -19.0, -36.9 and -45.1 ps:
   stage 2 takes 10.2 ps off the high time, stage 3 17.9 ps and stage 4 8.2 ps. Over the thirty samples each stage
   changes the high time by 4.6 to 5.4 ps rms (2.5 ps for the stage that drives tap 0) and each buffer by 6.5 to
   9.1 ps rms. The eight phases are the two edges of four taps, so every skew of a high time moves a tap's rising
   and falling phases apart, and the line's skews add up from tap to tap. The skews come from the devices' offsets
   (npn13G2 area mismatch and the loads) over the slope of the taps' edges.

   The row is not met. Seed 19 would meet it with every stage's and buffer's skew four times smaller, and the mean
   sample with half. That needs more device area in the pairs and loads of the stages and buffers (the kit's
   npn13G2 mismatch is 10 % of area per device at any Nx, so only devices in parallel average it), steeper tap
   edges at the buffers' inputs, or a duty-cycle correction of each phase. Larger pairs were tried on netlist
   variants (below), and the other two were not.

Mismatch by device group
   To see which devices skew the phases, the bench was run with the mismatch of one group of devices alone. Every
   other kit device gets ``mm_ok=0`` in a copy of the kit's models in which such a device still takes its random
   draws, so the devices left on keep the draws of the full run. These are runs by hand at tt on the product
   netlist (extracted line and the other blocks' schematics, as in commit 3224517), not in CI. The errors are in
   ps at 1.5 / 2.0 GHz:

   =========================  ===============  ===============  ===============
   mismatch on                seed 19          seed 5           seed 10
   =========================  ===============  ===============  ===============
   every device               31.80 / 26.37    15.69 / 12.35    12.81 / 9.11
   line stages' pairs         25.64 / 20.44    14.19 / 11.01    3.21 / 2.54
   phase buffers' pairs       4.65 / 3.29      13.77 / 10.12    10.93 / 8.23
   line loads                 5.83 / 3.92      1.29 / 1.25      2.35 / 2.76
   receiver                   2.01 / 1.86      1.89 / 1.85      0.19 / 0.15
   each other group           under 0.9        under 0.9        under 0.9
   =========================  ===============  ===============  ===============

   The line loads are the PMOS loads, the rppd resistors and the tap capacitors of every stage. Seed 1's line
   loads alone give 11.06 / 7.77 ps in the same setup. The npn13G2 area mismatch (``qarea``, 10 % sigma per
   instance in the kit's ``sg13g2_hbt_mod_mismatch.lib``) scales the whole device at any Nx, so a pair side
   averages it only over devices in parallel.

Larger pairs on netlist variants
   Three variants put npn13G2 devices with Nx=1 in parallel on each pair side. Each replaces whole subcircuits of
   the extracted line's netlist and of the phase buffer's schematic in the bench's netlist. Nothing was drawn, and
   the product's netlists, layout and benches are unchanged. The tail currents are those of the product. The tap
   capacitors (MIM to ``vcml``, square, side given) were cut until the run without mismatch locked at about the
   product's ``vctrl``, and the dummy stage's capacitors to vss were set to even out the last gap. All runs are by
   hand at tt with fixed seeds, on the product netlist with the variants swapped in:

   ========  ============================  ==========  ==========  =================  =================
   variant   npn13G2 a side                tap caps    dummy to    ``vctrl`` at lock  no mismatch,
             (line / buffers)                          vss         (V)                seed 19 (ps)
   ========  ============================  ==========  ==========  =================  =================
   product   1 / 1                         6.9 um      2.8 um      0.653 / 0.634      0.12 / 0.15
   A         1 / 4                         5.68 um     4.3 um      0.650 / 0.634      0.47 / 0.23
   B         4 / 4                         4.4 um      6.05 um     0.647 / 0.634      0.41 / 0.18
   C         8 / 4                         none        5.6 um      0.648 / 0.635      0.52 / 0.28
   ========  ============================  ==========  ==========  =================  =================

   Each pair of figures is for 1.5 / 2.0 GHz. For C, the trims of the tap and dummy capacitors that were tried
   left 0.52 to 1.10 ps at 1.5 GHz without mismatch, so C runs 0.02 ps over the 0.5 ps aimed for. Under mismatch
   the variants read (errors in ps at 1.5 / 2.0 GHz):

   ====================  ================  ================  ====================  ================
   figure                product           A                 B                     C
   ====================  ================  ================  ====================  ================
   seeds run             1 to 30           1 to 30           1 to 14, 19           19, 9, 1, 5
   worst                 31.80 / 26.37     33.10 / 27.86     10.78 / 9.41          11.28 / 10.63
   seed of the worst     19 / 19           19 / 19           19 / 19               5 / 5
   mean                  14.93 / 11.52     9.80 / 8.00       6.18 / 5.05           8.32 / 6.75
   over 8 ps             27 / 21 of 30     13 / 10 of 30     3 of 12 / 2 of 14     2 of 3 / 1 of 4
   no figure             none              none              seeds 1, 11, 14 /     seed 19 / none
                                                             seed 11
   ====================  ================  ================  ====================  ================

   The product column is the signoff run of the table above. A seed without a figure stopped at the bench's own
   check, no ``vctrl`` within 0.2 ps after four moves, with the delay still drifting by about 0.1 ps a window
   (+0.60, +0.41, +0.32 and +0.23 ps in C's seed 19 at 1.5 GHz). B's samples over 8 ps are seeds 19, 9 (8.87 ps)
   and 4 (8.66 ps) at 1.5 GHz and seeds 19 and 1 (8.07 ps) at 2.0 GHz. C gave 3.72 / 1.73 ps in seed 9,
   9.95 / 6.98 ps in seed 1 and 11.28 / 10.63 ps in seed 5, and 7.66 ps in seed 19 at 2.0 GHz. Since C missed
   8 ps in seeds 1 and 5, its other 26 seeds were not run. Note that the added devices take draws of their own
   and shift the draws of the devices after them in the netlist, so a seed of a variant is another sample than
   the same seed of the product, and the variants compare as sets of samples only.

   Run by group, C's worst samples show where the rest comes from (errors in ps at 1.5 / 2.0 GHz, same setup as
   above):

   =========================  ===============  ===============
   mismatch on                seed 5           seed 1
   =========================  ===============  ===============
   every device               11.28 / 10.63    9.95 / 6.98
   line stages' pairs         6.99 / 5.35      3.31 / 2.69
   line loads                 1.44 / 2.53      13.66 / 9.20
   line loads, PMOS only      not run          14.05 / 9.41
   line loads, rppd only      not run          1.42 / 1.02
   phase buffers' pairs       2.67 / 2.00      2.88 / 2.21
   phase buffers' loads       0.91 / 0.53      1.21 / 0.76
   receiver                   2.01 / 1.87      no figure / 1.21
   line tails                 1.45 / 0.75      0.52 / 0.27
   all but the line's PMOS    7.98 / 7.09      3.19 / 3.27
   =========================  ===============  ===============

   In B's seed 19 the line's pairs alone give 5.97 / 5.16 ps, its loads 5.94 / 4.26 ps and the buffers' pairs
   2.05 / 1.45 ps. Without the PMOS loads' mismatch C's seed 19 reads 1.94 ps at 2.0 GHz (1.5 GHz stopped at
   the same check). The line's PMOS loads (``xp_a`` and ``xp_b``, W = 3 um at the minimum L of 0.13 um) are
   therefore the second source of skew once the pairs are four or more a side, and in some samples the first.
   The groups' errors add neither in quadrature nor in line, since the row takes the largest deviation of eight
   phases that each group shifts in its own way (seed 1 reads less with every device on than with its line loads
   alone).

Cost of the variants
   These are estimates for the product, taken from the variants' netlists where they can be read and by
   arithmetic elsewhere. No line bench, other corner or layout was run with the variants.

   ======================================  ===========================================================
   item                                    estimate
   ======================================  ===========================================================
   tap capacitance added, per tap node     23.2 fF for the buffers at four (A), 19.6 fF more for the
                                           line at four (B), 29.7 fF more for the line at eight (C)
   added, per stage (two tap nodes)        39 fF (B) and 99 fF (C) from the line's devices, 46 fF from
                                           the buffers' devices
   MIM left on each tap                    29.7 fF (B), none (C), against 72.5 fF in the product
   ``vctrl`` at lock at tt                 within 6 mV of the product's (table above)
   line's f_max at slow                    about 2.23 to 2.30 GHz for C against 2.308 GHz, not run
   power                                   none, the tail currents are unchanged
   line area                               +1390 um2 (+18 %) for B, +3280 um2 (+43 %) for C, before
                                           routing, against 7700 um2 (148.0 by 52.0 um)
   phase buffers' area                     +1430 um2 for the five buffers at four a side
   ======================================  ===========================================================

   The added capacitance is the MIM that was taken off to hold the lock, so it is the devices' load at the tt
   lock point. It comes to about 7 fF for each line device added to a tap node (a collector and the next stage's
   base) and 7.7 fF for each buffer device. For f_max at slow, the tap load at the 2.0 GHz lock is about 140 fF
   (B's netlist with 4.0 and 4.5 um tap capacitors moved the delay by 0.45 ps per fF per stage, against 62.5 ps a
   stage). At slow the kit scales the npn13G2 junction capacitances by 1.11 to 1.17 and the MIM by 1.1, so C's
   72.5 fF moved from MIM to junctions adds 0.7 to 5 fF per tap node there, up to 3.3 % of the delay. With the
   delay at the top of the band in proportion to the tap load, f_max at slow stays above 2.0 GHz. The diffusion
   charge of a pair side does not grow with its device count, since the tail current is shared. The area counts
   each added npn13G2 at its cell of 6.70 by 7.11 um and the MIM cells at their drawn size (8.1 um square for
   the 6.9 um capacitor). The drawn stage pitch of 12 um holds one device a side, so B and C need a redrawn line.

What 8 ps would take
   Over B's samples the error at 1.5 GHz has a mean of 6.18 ps and a sigma of 2.27 ps, and seed 19's 10.78 ps
   lies 2.0 sigma out, about where the worst of thirty falls. The worst of thirty comes under 8 ps when every
   group that matters is about 0.74 times its B value, which is about 1.8 times B's device area in the line's
   pairs, the line's PMOS loads, the buffers' pairs and the receiver together. C put that area into the line's
   pairs alone, and its four samples were no better than B's while the PMOS loads, the buffers and the receiver
   stayed as they were.
   With the PMOS loads free of mismatch, C's seeds 1, 5 and 19 read 3.19, 7.98 and 1.94 ps at their worse clock
   (seed 19 at 2.0 GHz only).

   That area does not fit in the present line. C already takes every MIM off the taps, so further devices on a
   tap (buffers at eight add about 31 fF, and larger PMOS loads add drain capacitance) must be driven by more
   tail current. For the same swing the delay scales as the tap load over the current, so 31 fF more on the
   140 fF tap asks about 22 % more tail current in the line, and the band plan must be centred again at every
   corner without the MIM that centred it. This is a redrawn line (longer stage pitch, eight pair devices a side,
   PMOS loads of about 1.8 times the gate area), larger buffers and receiver, and a new line bench and loop run
   at every corner. It was not put into the product, because none of the variants meets the row yet and the
   redrawn line has not been designed.

Detector and pump offset under mismatch
   The same seed's detector and pump, run in the detector and pump bench's deck at the lock ``vctrl`` with feedback
   10 ps early, on time and 10 ps late (30 cycles of warm-up), put +13.2 fC a cycle into ``vctrl`` at zero error in
   seed 1 (``make line_spacing_extras`` on commit 3224517) and -29.0 fC in seed 3 (the same runs by hand at 2.0 GHz
   and x = 0.5), against -0.2 fC without mismatch. Seed 2's run stopped at the bench's own check that the feedback
   lies within 1 ps of the intended error (-8.54 ps for -10 ps), since the bench's clock buffers carry mismatch
   too. The charge follows the error with 0.26 fC/ps on the early side and 0.03 fC/ps on the late side in seed 1,
   and the fit through the three errors puts the loop's lock about 93 ps late (``offset_ps`` 93.3 and 94.1 ps,
   ``error_offset_ps`` 76.6 and 75.3 ps, extrapolated along the edges' slopes far beyond the delays the search
   read). 400 cycles of warm-up gave seed 3 -29.03 fC, so it is no warm-up. The pump's DC currents with the same
   seeds are 167 to 181 uA with under 3 uA of idle leakage and the detector's pulses are equal within 2 ps, so the
   charge comes from the pump's switching (the level shifts and their servos). This bears on the static phase error
   row and the pump, not on this row, which holds the line at half a period. The offset runs take about 26 s of CPU
   for each clock and sample, so the thirty samples do without them.

   With the balanced pump (charge pump notes, pulse balance under device mismatch) and the settled start,
   ``make line_spacing_extras`` with three samples on commit 5827912 gives:

   ========================  ====================  ====================  ====================  ====================
   seed                      1, 2.0 GHz            1, 1.5 GHz            3, 2.0 GHz            3, 1.5 GHz
   ========================  ====================  ====================  ====================  ====================
   ``offset_ps``             -5.12 ps              -5.06 ps              -2.83 ps              -2.81 ps
   ``error_offset_ps``       15.40 ps              21.42 ps              20.41 ps              26.37 ps
   ``error_ps`` (the row)    12.30 ps              17.69 ps              19.07 ps              25.24 ps
   ========================  ====================  ====================  ====================  ====================

   Seed 1's 1.5 GHz error with the offset is extrapolated beyond the delays that its search read. Seed 2 read an
   ``error_ps`` of 3.15 ps at 2.0 GHz, and its offset run still stops at the feedback check (-8.54 ps for
   -10 ps), so the sample fails.

Lanes on one phase pair
   With the four lane interpolators on code 0 (ph0's even input stage carrying all 16 units, 7.330 against 7.352 fF
   unselected in ``benches/pi_input.sp``), seed 1 at 2.0 GHz read an error of 12.69 ps against 12.26 ps, its
   deviations moved by -0.43 ps at most (ph3), of which about 0.11 ps is the two runs' residuals (+0.002 and -0.148
   ps). At 1.5 GHz the error was 17.73 against 17.74 ps and no deviation moved by more than 0.011 ps (``make
   line_spacing_extras`` on commit 3224517). A lane run costs about 95 s of CPU for each clock.

Run time
   The thirty samples took 24.0 core-minutes (31 to 73 s a sample, 48 s on average) against the 20 of the budget,
   while other simulations loaded the machine (load average 3.5 to 4 on 8 cores, two of them this run's); the run
   of commit fb2ea56, before the windows were aligned to the b0 edges, took 21.4 core-minutes. A sample spends 4 to 8 s on each
   power-up and 6 to 35 s on each search (21 s at 2.0 GHz and 16 s at 1.5 GHz on average), most of it in the waits
   after the moves that the overshoot asks for. A 5 ps maximum step (T/100 at 2.0 GHz) instead of T/50 moved seed
   3's errors by 0.24 and 0.15 ps for 35 % more CPU.

Jitter estimate
---------------

Kicks read at the node they hit
   The first kicks were read at the crossing of the node they hit. A kick of 0.5 fC just before the interpolator's
   summing node crossed moved that crossing by 1.2 ps but the lane output by 0.75 ps, since the output stage
   follows a smoothed summing node (trial lane run at tt before commit 9ba9917). Each kick is now read one block
   downstream, where its step has become a shifted edge.

Kicks of one site reached another
   With line stage 2 and phase buffer b3 kicked in the same cycles, b3's sensitivity read 0.48 ps/fC 60 ps before
   its crossing, a sixth of its peak, where it has none of its own, because stage 2's kicks had reshaped tap3. With
   the receiver and b1 in the same cycles, b1's samples at twice the charge were 25 % of its peak away from the
   single ones (trial runs at tt before commit 9ba9917). A kick that moves a rising edge alone changes the pulse
   width that every later stage sees, and the line stages, which do not settle within half a period, pass that on
   as a change of their delay. The receiver now has cycles of its own, and the stage kicked is stage 3, which
   reaches tap1 only through two stages' base-collector capacitance.

No clean cycle for the buffer
   The first baseline took as clean every cycle with no kick within half a period of its output crossing. The
   sites lie at different times after the clock, so another site's kicks of the next cycle fell within that
   distance, and the buffer found no clean cycle at all. The clean cycles now come from the kick schedule, by clock
   cycle.

Operating points of the noise runs
   The first noise deck was the whole line block with a DC drive, and every ``.noise`` run solved its operating
   point afresh by gmin stepping, about 5 s each, since KLU can't be used with ``.noise``: 19 runs took 147 s at
   tt, more than the bench's share of the budget for a corner, and the kit's rating report filled the log with
   2.5 million lines from the operating point's search (before commit 9ba9917). Each block now has a small deck of
   its own without the rating report, line stage 0 stands for the kicked stage, and the noise runs of a corner take
   about 15 s.

Noise input without an AC value
   ngspice aborted the bias path's and the pump's ``.noise`` runs ("noise simulation(s) aborted"), because their
   input sources, ``vforce`` and the pump's ``vctrl`` source, had no AC value. Both now carry ``ac 1``.

Kicks too large or too short
   In the sign-off run of commit 9ba9917 at slow, the lane output's kicks of 0.2 and 0.4 fC differed by 12 % of
   the peak: a shift of 1.3 ps is a good part of that node's own time constant, so the larger kick pulls the
   crossing onto itself. The receiver's samples, with 1 ps kicks, scattered by about 10 fs a kick, twenty times
   the clean cycles' scatter, and its two sizes differed by 9.2 %. The lane output now takes 0.05 fC and every kick
   is a 2 ps triangle, after which the largest difference at slow was 5.7 % (commit d8a8764).

Random jitter three times the stretch row
   The estimate gives 902.7, 899.7 and 1063.2 fs at phase 3 at tt, slow and fast against the stretch row's
   300 fs (sign-off runs of commit d8a8764, extracted line and block schematics). The tail bias and the line's
   replica loop take 46 to 77 % of the variance: the bias path's noise moves every stage's delay at once up to the
   replica loop's bandwidth, and the loop takes out only what lies below its 15 to 20 MHz. The line stages follow
   with 13 to 27 %, each adding 181 to 220 fs to an edge against a budget of 60 fs, since their edges cross at
   2.8 mV/ps and their short PMOS loads and tails are noisy, and the interpolator lane with 8 to 24 %. Nothing was
   changed for it, as the row gates nothing. A filter on the tail bias's reference mirrors, outside the path from
   ``vctrl``, would take out the largest share; ``doc/jitter.rst`` gives every source by corner.

   On the present tail bias and pump the clean-clone CI run of commit 6b4ce8d gives 942.8, 934.6 and 1101.0 fs
   at phase 3, the bias taking 49 to 78 % and the new pump's balance servos 117 to 142 fs against 80 before.

Run commit named after a source
   The jitter results of the CI run of commit 6b4ce8d named their commit "pump". The bench read the commit into
   a name that the report's loop over the sources then reused, so the last source's name was written in its
   place. The commit is now read into a name of its own before the runs start, and the runs by hand on commit
   129bff6 gave the CI run's figures to the last digit with the right commit.
