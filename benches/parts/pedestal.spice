* Kick pedestal 1.2 V x Ck/Cc of the pixel, from the kit's MIM area and edge capacitance
* (1.5 fF/um2 and 0.04 fF/um) and the drawn plates of Cc (6 x 6 um) and Ck (1.14 x 1.15 um)
.param coupling_side=6 kick_width=1.14 kick_length=1.15
.param coupling_cap={1.5 * coupling_side * coupling_side + 0.04 * 4 * coupling_side}
.param kick_cap={1.5 * kick_width * kick_length + 0.04 * 2 * (kick_width + kick_length)}
.param pedestal={1.2 * kick_cap / coupling_cap}

* Ramp at EM: half an LSB above code 0, less the pedestal. The ramp rises at 30 mV/us from
* ramp_lead before EM to the end of emission.
.param ramp_slope=30e3
.param ramp_start={0.8 + 0.00234375 - pedestal}
.param ramp_hold={ramp_start - ramp_slope * ramp_lead}
.param ramp_stop={ramp_start + ramp_slope * (em_stop - em_start)}
