# Pixel: WRB rising early spoilt the sampled charge

With an NMOS X-side auto-zero switch on WR, a bench frame in which WRB rose 5 ns before WR fell moved the edge of code 255 by 1.6% FS and that of code 128 by 0.6% FS, while code 1 stayed put. S_r (its NMOS on WRB) started pulling P from the data to the ramp start while the X switch was still closed, so part of that data-dependent step stayed on MID and in the switch channel. The X-side switch is now a PMOS on WRB, which opens when WRB reaches about 0.4 V, well before the S_r NMOS turns on near 1.6 V, and with WRB 5 ns early codes 128 and 255 now agree within 0.05% FS. The opposite skew is still felt, because the S_r PMOS on WR can move P first for high codes: with WRB 5 ns late, code 255 shifts by 0.46% FS at typical, so the row drivers must keep WRB within a few ns of WR. A second series switch (NMOS on WR) removed that shift but added 0.8% FS of offset in the late case, so it was left out.
