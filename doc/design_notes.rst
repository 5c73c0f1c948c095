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
