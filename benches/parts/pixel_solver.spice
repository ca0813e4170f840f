* The one-pixel decks (pixel_mc, the test mode's trim decks and the model bench's transistor deck)
* run on ngspice's sparse solver. With KLU and no node shunt, the operating point of five of thirty
* pixel_mc samples and of the trim deck ran VDD to NaN (failure note "Operating point without the
* node shunt"). The whole-column frames keep KLU: on Sparse the black-level frame took more than
* three times as long. A solver adds no conductance to any node.
.option sparse
