# New frame inherited the last scan's select and read

With FRAME rising while the late scan of a test frame read pixel 15, SEL[15] stayed high for the first cycle of the new frame, and one cycle later the read set FLAGS[15] and DONE from the hold latch's last answer, which no strobe of this frame had taken. Both stayed set through the whole next frame, so DONE claimed a test that was never run. A restart at pixel 9 of the early scan left SEL[9] high one extra cycle. The select and read_valid registers were loaded from the old frame's scan window on the start edge, because neither was gated by the frame start. Both are now cleared on that edge, and the logic testbench runs the two restarts inside its main sequence with no failure.
