Design review
=============

The plan of the column was reviewed before any circuit was drawn. Each finding below came with a
failing case worked through the plan, and each was fixed in the plan before design started. A
second reading of the plan later added case 10. Cases 11 to 15 come from the review of the first
cut of the whole column. The black-level fix changed the architecture (new KICK and ARM phases and
a black write), so it was reviewed twice more from the specification and the changed plan alone:
cases 16 to 19 come from the first of these reviews and 20 to 23 from the second. Cases 24 to 35
come from the review of the drawn and extracted column and of the sequencer's first flow. No limit
of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The code bits came from the sequencer at VDDL. A lower-half NMOS switch of dac8 with 1.2 V
       on its gate and a 0.8 V tap has 0.4 V of gate drive against a threshold near 0.9 V, so codes
       0 to 127 never reached the column buffer. The comparator clock had the same problem.
     - blocks
     - Eight level shifters drive B and BB at VDD (42 shifters in the column), and sensecomp shifts
       its own clock up from VDDL.
     - column bench, codes 0, 1, 127, 128, 254 and 255 (function_typ, function, pw_inl)
   * - 2
     - In an auto-zeroed pixel a resized coupling capacitor moves the edge only through K/Cc, 4 to
       12 mV. A 10.5% FS outlier needed Cc of 1.7 to 4.7 fF, at or below the kit minimum, and the
       move varied from 7% to 14% over the corners.
     - blocks
     - A minimum MIM capacitor Ck from X to a KICK line that steps from VREFL to VREFH at EM gives a
       pedestal of 1.2 V x Ck/Cc, a ratio of kit capacitors. The test bench trims Cc at each corner
       on a one-pixel deck.
     - testmode bench (testmode_flags, testmode_outlier, testmode_near)
   * - 3
     - Only 7 mV of ramp lay above code 255 when EM fell, and switch injection on X had no budget,
       so code 255 lost 1% FS and code 0 gave a 0.57 us pulse.
     - blocks
     - The ramp runs 41 us and EM falls 1.23 us after the ideal edge of code 255. The ramp starts
       half an LSB above the trip of code 0. The auto-zero switch carries half-size dummies.
     - column bench, codes 0 and 255 (pw_inl, function)
   * - 4
     - At ss, 3.0 V and 0 C a long-channel thick-oxide PMOS pair needs about 0.9 V of Vsg, so both
       buffers stopped following near 1.92 to 1.97 V, short of code 255 at 1.9953 V.
     - blocks
     - Both input pairs run in deep weak inversion (W/L of 50 or more) over a tail below 0.1 V, with
       the bulk on the common source.
     - colbuf_follow and rampbuf_follow at every corner (colbuf_range, rampbuf_range)
   * - 5
     - With X on the top plate of the MIM, the anode electrode kicked X by 26 mV at every anode
       step, and the inverter chain had no hysteresis, so the anode chattered at the trip.
     - blocks
     - X sits on the bottom plate under P, and the output stage is a latch that EM sets and the
       first fall of Y clears.
     - column bench counts the pulses of every pixel (function_typ, function)
   * - 6
     - X never reaches a rail, so the first inverter conducts all frame. A 0.3/2 um inverter took
       about 250 uW for 16 pixels, past the power limit with a shorter channel.
     - margin
     - The first inverter is long and narrow, for a trip current near 1 uA.
     - testmode bench at typical (column_power)
   * - 7
     - One IBIAS pin fed the diodes of both buffers, so each ran at half its planned current and the
       ramp lag doubled.
     - margin
     - biasgen takes the bench current once and mirrors it 1:1 to each buffer.
     - every buffer bench includes biasgen
   * - 8
     - The start-up and flow benches printed figures under other names than the locked rows read.
     - blocks
     - The benches print the locked names.
     - startup (pixel_startup), flow (flow_route, pending)
   * - 9
     - A frame needs about 24 time points a clock cycle, so a whole-column frame costs about 14
       minutes, and a test bench that learnt the Cc sensitivity from extra column frames would pass
       the run limit.
     - margin
     - The trim search runs on a one-pixel deck. The column and testmode benches are one frame each
       and run in parallel. No planted fault aims at them.
     - CI wall time in the README
   * - 10
     - The column bench could pass with a column buffer too slow for full-scale steps. Written in
       ascending code order its largest step between rows is about 0.1 V, while an image with code
       255 after code 0 needs 1.2 V within 600 ns.
     - blocks
     - The column bench writes 0, 255, 0 on its first rows, then alternates between the halves of
       the DAC tree. colbuf_settle times both full-scale steps through dac8 into the data line.
     - column bench (function_typ, function, pw_inl); colbuf_settle (colbuf_settling)
   * - 11
     - The fast-corner column frame stopped at 54.6 us with "timestep too small" in the OLED model of
       a dark row while another anode fell. The node between the model's two units had no
       capacitance and about 1e-13 S with the stack off. Another image stopped the same way at
       typical.
     - blocks
     - Each unit of the stack has its own capacitance, 2 cp, so the series stays cp. The column and
       testmode decks keep their own integration options, because the configuration's stopped.
       On the extracted array the fast frames still stopped as output latches cleared, with no
       node or device named. gmin at 1e-10 ran every corner for a time but only moved the stop,
       and it is no longer set. The stop is ngspice 45's retry from a failed Newton iterate on the
       kit's OSDI devices, and it is open in the pending list.
     - column and column_black benches at every corner (function, pw_inl, black_level,
       black_stress, black_stress_lit)
   * - 12
     - Code 0 gave a 0.13 to 0.17 us pulse, because EM set the latch while the first inverter, only
       2.3 mV past its trip, was still pulling Y down. Black carried 0.4% of white, a contrast near
       240:1.
     - margin
     - The latch is armed by its own line before EM, and a black write clears the latch of every
       code-0 pixel (cases 16 to 23).
     - column bench, code-0 rows (black_level)
   * - 13
     - Runs at the crossings of the specification's ranges covered four blocks of seven. dac8,
       rampbuf and biasgen were never run at slow and cold, fast and hot at 3.0 V, or with the
       passives against the transistors.
     - margin
     - ``make crossings`` runs every block's shortest bench at those crossings, outside CI.
     - the crossings table
   * - 14
     - The leaf schematics had no wires. Every pin carried a label, so a schematic opened as
       unconnected devices, and dac8.sch was 3,374 generated lines.
     - style
     - Every leaf cell is drawn with wires, dac8 with arrayed instances on buses, and the
       generator of dac8 is gone. lshv, rampbuf and sensecomp keep their old instance order, since
       a reordered netlist brought back the fast frame's stop (case 11).
     - netgen match of the old and new netlists of each cell
   * - 15
     - The frame start was typed in three places and the strobe span in two, so a change of the
       sequencer's timing would leave the benches measuring the wrong window.
     - margin
     - The benches take every frame time from the bench clock and the sequencer's own parameters,
       through one generated SPICE file.
     - column and testmode benches
   * - 16
     - With the kick and the latch arm 1 us before EM, code 0 is black only while the sum of every
       offset stays under half an LSB (2.3 mV). Buffer offsets of 2 mV sigma each, or a systematic
       injection offset of 3 mV, bring its pulse back. The pedestal of the kit's capacitors is also
       3.2 mV larger than the plan assumed, in the direction that turns code 1 black.
     - blocks
     - A black write during the arm window: every code-0 row is written again while its latch is
       armed and the kick is up, which puts its X a whole pedestal (46.9 mV) past the trip and
       clears the latch. The ramp start follows the kit's capacitors.
     - column bench (black_level), column_black bench (black_stress)
   * - 17
     - The ARMB edge at the start of the window is no longer matched by an opposite edge of EM, so a
       parasitic from ARMB to X above about 22 aF takes the code-0 margin away.
     - margin
     - The black write makes code 0 independent of it. The layout keeps ARMB away from X.
     - column bench on the extracted array (black_level, function)
   * - 18
     - The kick step puts about 37 fC on the ramp line at the moment the latches arm, which can lift
       every X past its trip long enough to clear the latch of code 1 or higher.
     - margin
     - ARM rises 8 cycles (320 ns) after the kick, once the ramp line has settled. The latch clears
       on the level of Y, so arming late is safe. The bench ramp starts 0.5 us before EM from 15 mV
       below its start, so every lit code is at least 17 mV short of its trip while the latches are
       armed and held.
     - column bench, code 1 (function, pw_inl); column_black bench (black_stress_lit)
   * - 19
     - At the frame end ARMB had to rise after EM fell at every pixel, which rested only on the
       shifter's slower rising output.
     - style
     - ARM falls one cycle after EM.
     - tamseq
   * - 20
     - A first black write drove the data line to code 255 and back, and its WR fell 0.38 us after
       the ramp had left its hold. Fifteen plates returning from an unsettled data line put up to
       16 fC on the ramp line when code 1 was 2.3 mV from its trip, enough to lose its pulse.
     - margin
     - The black write keeps the data line at code 0, which already lands the pixel a pedestal past
       its trip, and ends 20 ns before the ramp leaves its hold.
     - column_black bench at every corner (black_stress, black_stress_lit)
   * - 21
     - Codes whose ideal pulse is shorter than the column's early offset give no pulse. Buffer offsets
       of 2 mV sigma each make code 1 dark in about 9% of columns and code 2 at about two sigma. The
       error is at most 0.26 us (0.65% FS).
     - margin
     - None in the design: it is the half-LSB law with a column offset. The datasheet states it.
     - datasheet
   * - 22
     - The worst case for the black write, many black rows beside the shortest lit codes, was run
       only once at typical on the schematic.
     - margin
     - A black-level bench of fourteen black rows around codes 1 and 2, cut 1 us after EM, at every
       corner on the extracted array.
     - column_black bench (black_stress, black_stress_lit)
   * - 23
     - A black flag that is only set would black out a row in every later frame, and an AZ pulse
       with the black write would sample the pixel again.
     - margin
     - Each row write sets or clears its row's flag, reset clears them all, and AZ stays low outside
       the row writes.
     - logic bench (logic_bench)
   * - 24
     - On a seeded image that the project had not run (one code-0 row, a 0 to 255 step between
       rows), the whole-column frame at typical stopped with "timestep too small" as a latch
       flipped, with gmin at 1e-10 in place. gmin had only moved the stop.
     - blocks
     - Not fixed. The array bench gave a 36 s copy: Newton fails on a step into a latch's
       regeneration and then at every smaller step, even with 100 iterations, and every other
       change tried only moves the stop. The column frames run with a 4 ns step and ngspice's
       default gmin; the stop is ngspice 45's own and open in the pending list. The failure note
       records the runs.
     - column, column_black; `make images` (document "Column frames on seeded images")
   * - 25
     - Every pulse on the extracted array was 1.2 to 1.3% FS long. X coupled 0.489 fF to WR and
       0.293 fF to WRB through the wiring, and their opposite edges at the end of the write left
       about 0.65 fC on X, about 1% FS.
     - margin
     - The dummy's WR wire no longer runs between two X risers. X's two dummy ends are joined on
       Metal1 below the switch and leave on one riser, so WR and WRB now couple 0.277 and 0.289 fF.
     - column bench, project row pulse_error (at most 1% FS at every corner)
   * - 26
     - tamseq writes every black row at once. In an array the row lines are shared, so a column
       with a lit pixel of code 1 to 13 in a black-written row would clear that pixel too.
     - margin (array)
     - None in the one-column IP. The datasheet gives the rule for an array: black rows one at a
       time, with lit pixels of the row held at the ramp's hold level, about 0.25 us a black row.
     - datasheet, "Black in an array of columns" (not simulated)
   * - 27
     - A failure note still gave the dropped code-255 black write as the design, and the array
       picture was 160 x 2342 pixels, a thin strip at the README's width.
     - minor
     - The note records both steps of the black write. The pictures are drawn across the page with
       a scale bar and a key of the layers.
     - `make plots`
   * - 28
     - The test frame had no late pixel, because the trim only makes Cc smaller. Moving the late
       scan past EM's fall would have passed every row, and a pixel stuck on is caught only there.
     - blocks (coverage)
     - Row 12 of the bench's copy of the array has no NMOS in its first inverter, so its anode
       never falls.
     - testmode bench, project row testmode_late
   * - 29
     - Fourteen identical code-128 pixels of the test frame spread 0.35% FS. Each anode coupled
       4.15 fF to its own P, which is the ramp line during emission, and row 15 kept another
       offset on MID because no later write reset it.
     - margin
     - P's top plate only over Cc, with VSS under the rest of the electrode (anode to P 1.43 fF),
       and AZ closes once more from KICK to ARM, which brought the spread to 0.18% FS. The ramp
       buffer's output stage then runs at four times its current (36 uA), so the line recovers
       from the kick within about 10 ns.
     - testmode bench, project row testmode_spread (at most 0.1% FS at every corner)
   * - 30
     - colbuf_ac and colbuf_settle loaded colbuf with about 1 pF, while the extracted data line is
       about 0.1 pF. colbuf is compensated by its load, so the lighter load has the least margin.
     - margin
     - Both benches also drive the extracted array with no row written, and their rows read the
       worse of the two loads (68.1 degrees and 97 ns at typical on the array).
     - colbuf_ac, colbuf_settle (colbuf_stability, colbuf_settling)
   * - 31
     - The level shifters had never run at the highest VDD with the lowest VDDL, where their
       1.08 V NMOS fights the strongest PMOS load.
     - margin
     - Two crossings at ss with VDD 3.6 V and VDDL 1.08 V, at 0 C and 70 C, for every block's
       shortest bench.
     - `make crossings`, document "Crossings"
   * - 32
     - The X-side dummy's extracted junction was 5.13 um2 and 48.8 um, against 0.126 um2 and
       1.44 um drawn.
     - minor
     - None in the layout. It is not diffusion: Magic writes a device with both ends on one net as
       one terminal, and ext2spice fills the empty one from the net's Metal1 totals, because the
       kit's rules give the hv diffusions no resistance class. In simulation it adds 4.4 fF to VDD,
       which drops out of the trip, and about 0.1 pA at 70 C. The model bench's droop includes it.
     - model bench (droop_70c_lsb)
   * - 33
     - FRAME rising while the late scan read pixel 15 left SEL[15] high one cycle into the new
       frame and set FLAGS[15] and DONE from the hold latch's stale answer.
     - logic
     - SEL and the read are cleared on the edge where a frame starts.
     - logic bench (logic_bench), two restarts inside scans
   * - 34
     - The routed sequencer took 260 uW at typical, which with the analog blocks' 286 uW put the
       column over 500 uW.
     - blocks
     - The registers sit in eight groups behind the kit's clock gate, and an in-row counter with a
       row-slot counter replaces the 11-bit cycle counter. The sequencer takes 35.7 uW.
     - flow bench (power_uw); README, power
   * - 35
     - The configuration's node shunt of 1e12 ohm draws charge from X. It lengthens a simulated
       pulse at code 128 by about 80 ns (0.2% FS) at typical, in every pixel figure of CI.
     - minor
     - No configuration sets a node shunt, and the column decks no longer raise gmin. The
       operating points that then failed run from a nodeset of the supplies on the sparse solver
       (failure note "Operating point without the node shunt").
     - every pixel bench
   * - 36
     - colbuf_stability is the closed-loop ratio H/(1-H). With the extracted array alone it reads
       well above the loop's return ratio, which the project has not measured.
     - docs
     - README, datasheet and colbuf_ac's comment call it a closed-loop estimate.
     - none
