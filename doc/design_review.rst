Design review
=============

The plan of the column was reviewed before any circuit was drawn. Each finding below came with a
failing case worked through the plan, and each was fixed in the plan before design started. A
second reading of the plan later added case 10. No limit of the specification was changed.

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
