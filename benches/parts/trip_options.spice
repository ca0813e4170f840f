* Integration of every deck that takes a pixel through its trip into a load: the column and
* black-level frames, the test mode's trim and frame decks, and pixel_mc. Gear at reltol 1e-3, and
* abstol 1e-11 because a dark OLED stack carries only 30 pA. On the configuration's options these
* decks stopped with "timestep too small" (failure note "Whole-column frame stopped with timestep
* too small").
.option method=gear reltol=1e-3 abstol=1e-11
