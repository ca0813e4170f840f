# Pixel: half-size dummies left the edge 2% FS late

With two NMOS auto-zero switches (0.6/0.45 um) and half-size dummies, the first pixel transient at typical put every edge 2.1% FS (about 26 mV of ramp) late, against 1% FS allowed. About 17 mV came from charge injection and 9 mV from inv1's lag at the trip. The half-size rule assumes the channel charge splits evenly, but the far side of each switch (MID for the X switch, Y for the AZ switch) is a small or floating node, so nearly all of the charge ends up on X. We sized the AZ switch down to 0.45 um with a 0.3 um dummy (two thirds), and the X-side switch later became a PMOS with a half-size dummy (see the note on write skew). The systematic offset is now 0.2% to 0.5% FS at every corner, lag included.
