# dac8 upper tree nearly off at code 128

The first cut of dac8 had its PMOS half-tree (0.5/0.45 um switches) in an n-well on VDD. At the 1.4 V taps each switch saw 1.9 V of source-to-bulk bias, so its threshold rose to nearly the 1.4 V of Vsg and the output resistance at code 128 reached 1.08 Mohm (162 kohm at code 255). colbuf's input charge then took hundreds of nanoseconds to leave through the tree. We moved the upper tree's n-well to VREFH, which keeps the body bias under 0.6 V, and widened the PMOS switches to 2 um and the NMOS switches to 1 um. Code 128 now sees 128 kohm at tt and 146 kohm at slow, and code 255 sees 27 to 37 kohm over the corners.
