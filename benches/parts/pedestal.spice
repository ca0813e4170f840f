* Kick pedestal 1.2 V x Ck/Cc of the pixel, from the kit's MIM area and edge capacitance
* (1.5 fF/um2 and 0.04 fF/um) and the drawn plates of Cc (6 um) and Ck (1.14 um)
.param coupling_side=6 kick_side=1.14
.param coupling_cap={1.5 * coupling_side * coupling_side + 0.04 * 4 * coupling_side}
.param kick_cap={1.5 * kick_side * kick_side + 0.04 * 4 * kick_side}
.param pedestal={1.2 * kick_cap / coupling_cap}

* Ramp start: half an LSB above code 0, less the pedestal
.param ramp_start={0.8 + 0.00234375 - pedestal}
