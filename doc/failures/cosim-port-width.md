# Sequencer outputs scrambled in d_cosim

The first wrapper gave tamseq one 60-bit output vector, and ngspice showed the row lines on the wrong nets while EM and the code bits never moved. The Icarus shim of d_cosim passes each port as one 32-bit VPI word, so bits past 31 are lost and the rest shift. The wrapper now has one 13-bit input and two outputs of 32 and 28 bits. ngspice lists the bits of each port from the MSB down, inputs first, and spice/tamcolumn.spice is written in that order by scripts/gen_tamcolumn.py.
