# Test frame: the late scan had nothing to catch

The test frame's two outliers were both early, because a smaller coupling capacitor is the only change that the trim makes, and no size of Cc makes a pixel 10% FS late: the whole kick pedestal is 3.9 to 4.4% FS. The late scan therefore never met a pixel that it had to flag, and a late scan moved past EM's fall, or a late branch that read a constant, would have passed every row of the test frame. A pixel that stays on is the defect that a viewer sees first, and only the late scan catches it.

The test frame now holds a stuck-on pixel as well. On the bench's copy of the array, row 12 loses the NMOS of its first inverter, so Y never falls, the latch never clears and the anode stays high until EM falls. Row 12 is neither the outlier (row 5) nor the near pixel (row 10), and it is left out of the median that the other offsets are measured from. The testmode bench prints late_flagged, and the row testmode_late holds it at 1 at every corner. The misflagged count covers the late pixel too, as a pixel far off. In the runs of this change the late pixel was flagged at tt, slow and fast, with no pixel misflagged (testmode, extracted array and pixel).
