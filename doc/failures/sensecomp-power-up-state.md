# sensecomp output before the first strobe

The set-reset latch that holds the decision has no reset, so OUT comes up at either level. At tt the testbench saw it low and at slow and fast high, and the decision-time measures that counted output edges from time zero paired the wrong edges and failed. The comparator is correct from its first strobe on, so the testbench now measures decision times from the second cycle, each from its own clock edge. The sequencer must not read OUT before the first strobe of a scan.
