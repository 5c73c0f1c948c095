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
   x = 0). The loop and hop benches therefore start with a negative phase error (line fast).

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
   corner they agree within 3.6 %. A current-matching loop that forces the source to copy the sink is the next
   step.

Pump source pulses weaker than sink pulses
   The first closed loop at the typical corner ran vctrl down to 0.35 V and stopped with the feedback 30 ps
   early. A detector and pump bench found the pump sinking 2.5 to 6.5 fC a cycle more than it sourced at zero
   phase error, worth 16 to 37 ps, although the detector's late and early pulses were equal within 2 ps. The
   followers' falling edges were slewed by the shift current alone, and the 64 um source switches loaded their
   level shifters with four times the gate of the sink switches. A 500 uA pull-down on every follower emitter
   and 32 um source switches brought the net charge to 0.03 fC a cycle (0.2 ps).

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
   At the slow corner the line's delay follows the tail current only half as strongly as at the typical corner.
   Clocked at 2 GHz, band 0 spanned 213 to 245 ps and band 1 spanned 252 to 283 ps, so 250 ps fell into a gap
   and no band locked. The slow corner's high level sags below vcml (base current through the off-side load at
   125 C), so the swing, and with it the delay, stops scaling with the current. This is open, and the range,
   overlap and corner lock rows stand in the open items until the line holds its swing at 125 C.

Line segment too short at the slow corner
   The refined line sweep stopped at the slow corner with too few edges in one segment, because a segment of
   4.5 ns held only two cycles of a 0.8 ns clock after the 2.5 ns settling time. Every segment now lasts at
   least the settling time plus three cycles.

Time step stalled in the slow line sweep
   The refined line sweep at the slow corner stopped 21.5 ns into its transient with 'timestep too small' at the
   receiver's input transistor, on an ordinary clock edge. The first full run had passed the same point, so the
   stall depends on the path of the time step. A bench whose transient stalls now runs it once more with a 30 %
   finer maximum step, and says so in its log.

Hop at the slow corner
   Through a band hop the phases moved 22.0 ps (up) and 24.8 ps (down) at the typical corner, and 32.4 and
   34.0 ps at the slow corner, over the 30 ps row. The vctrl preset settles in 2.4 to 4.7 ns at the slow corner
   instead of about 1 ns, and the slow corner's tail current no longer maps to the same delay in both bands, so
   the preset lands off the lock point. Both are open.
