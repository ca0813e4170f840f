# Whole-column frame stopped with "timestep too small"

The first whole-column frames stopped at 6.1 us and 10.0 us with "timestep too small" on the output of the AZ level shifter, once with SPARSE and once with KLU and a 1 Tohm shunt on every node. Both stops came at a clock edge during the row writes, where the shifter's thin-oxide input stage switches in tens of picoseconds. A third run with the trapezoidal method stopped at the same place. With reltol at 1e-3 instead of 1e-4 the same deck ran past both points, and with fewer time points (33 rather than 44 a clock cycle). The column and testmode decks now set reltol to 1e-3 on their own, and every other bench keeps 1e-4. We checked that a deck's own `.option` line overrides the one from the configuration.
