# Model 1.7% FS from the transistors at code 128

The first model bench took the trip residue as the plate voltage at the moment the anode fell, less the ramp level at which X should be back at its sampled trip point. Its write decks gave residues of +1.7, -3.7 and -13.9 mV at codes 1, 128 and 255, where the pixel cannot tell the codes apart, and the model's width at code 128 came out 1.71% FS short of the transistors at tt. The falling anode couples 4.1 fF onto its own plate P, and P is driven through the ramp switch, so the plate dips 13 to 27 mV at the very moment it was read, by an amount that follows the switch's resistance at that level. The bench now reads the ramp from a straight line through the plate's points before the trip, and splits the write offset at the moment X is back at its sampled level: before it is the switches' charge, after it the residue. The residues became 10.08 to 10.11 mV at the three codes, and the model came within 0.12% FS of the transistors at tt.
