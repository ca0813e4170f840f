# dac8 INL from small string units

The first string used rppd units of 0.5 x 1.7 um (about 1 kohm). With the kit's mismatch models, five samples gave an INL of 0.21 to 0.48 LSB, too close to the 0.5 LSB target. We kept the resistance and took units of 1 x 3.6 um, four times the area, which halves the spread. Six samples now give 0.11 to 0.23 LSB, and the nominal INL is under 0.02 LSB at every corner.
