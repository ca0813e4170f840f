# Operating point without the node shunt

Both sign-off configurations gave every node a 1e12 ohm shunt to ground (rshunt), and the column and black-level decks raised gmin to 1e-10. Both add conductance to nodes, and the shunt moved a signed-off figure: pixel_mc's sample 4 at tt gave a code-128 width of 49.830% FS with the shunt (clean-clone CI run of commit ddf32af) and 49.630% FS without it, 0.2% FS or about 80 ns shorter. Both settings were taken out.

Cause. Without the shunt, the operating point of the one-pixel decks failed. In `signoff sim signoff/tamcolumn.toml ... --corner tt` on the configuration without the shunt, 7 of 30 pixel_mc samples and the test mode's first trim deck stopped with "The operating point could not be simulated successfully". In each, dynamic gmin, true gmin and source stepping had failed, with "singular matrix" on nodes inside dac8's tree whose switches are all off, and VDD ended at NaN. The model bench's DC sweep of the code took 9 minutes instead of 13 s and later stopped at code 53. With no shunt, the unselected tree nodes see only off switches, so the DC matrix is nearly singular there. Newton on the kit's OSDI devices, which have no voltage limiting, then runs away (document "Tool traps met on this machine", section ngspice).

What changed. None of it adds conductance to a node, and only the third part removes a cause.
- benches/parts/supplies.spice gives the four supply nodes a nodeset. ngspice holds a nodeset only in its first iterations, so the solution is the circuit's own. With it, pixel_mc's sample 4 ran and gave 49.630% FS.
- The one-pixel decks (pixel_mc, the trim decks, the model bench's transistor deck) run on the sparse solver. On a copy of a failed sample (15), Sparse ran to 49.609% FS, while KLU with 100 gmin and source steps and 1000 iterations, or with noopiter, still failed. Like the nodeset, this only moves which runs fail: three of 30 pixel_mc samples (9, 27, 29) still failed their operating point at tt. The whole-column frames keep KLU, because on Sparse the black-level frame at tt ran past its 30-minute limit, where KLU takes 9 minutes.
- The model bench reads the data levels from a transient that steps the code once a microsecond, and no longer from a DC sweep. At tt, code 128 gave 1.400026 V, against 1.399980 V from the DC sweep with the shunt. Steps ran from 4.68512 to 4.68549 mV.

Still open. In a full `signoff run` of both configurations on these sources, these runs failed their operating point at slow: the whole-column, black-level and test frames, colbuf_ac and colbuf_settle (both holding the extracted array), the model bench's transistor deck and the array bench. The test frame also failed at tt. Frames stopped with "timestep too small" at these times: whole-column frame at tt 56.87 us and at fast 19.47 us, test frame at fast 36.87 us, array bench at fast 31.78 us. This is ngspice 45's retry from a failed Newton iterate on devices without voltage limiting (failure note "Whole-column frame stopped with timestep too small"). Each such row is a 'tool:' row in the pending list, with its stand-in.
