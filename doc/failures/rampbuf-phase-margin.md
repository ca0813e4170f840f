# rampbuf phase margin with a 2 pF ramp line

The first cut of rampbuf had a 10 kohm rppd in series with its 2 pF Miller capacitor and gave 49.4 deg at tt and 47.3 deg at fast with the heavy ramp line (wire plus 16 coupling capacitors). The resistor was close to 1/gm of the output NMOS (about 13.5 kohm), so the compensation zero sat far out and the second pole, near twice the unity-gain frequency, set the margin. We raised the resistor to 20.7 kohm (w=0.5u, l=40u), which puts a left-half-plane zero near 5 MHz and gives 66 deg at fast, 72 deg at tt and 76 deg at slow. Cutting the output stage from 9 uA to 7 uA to meet the 18 uA target was also tried and brought fast back down to 55 deg, so the stage stays at 9 uA.

The stage was later raised to 36 uA (M9 32/2 um, M10 160/1 um) so that the ramp line recovers quickly from the kick of the falling anodes, as told in "Identical pixels of one column differed by up to 0.35% FS". The margin with the heavy line is then 112 deg at tt, 119 deg at slow and 104 deg at fast, and the 20.7 kohm resistor stays.
