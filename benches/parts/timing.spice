* Frame timing of the benches (written by benches/timing.py from rtl/tamseq.sv)
* Times named _start and _stop count from row 0's write, the others from t = 0.
.param cycle=4e-08
.param edge=1e-09
.param frame_rise=1.9e-07
.param frame_start=2.005e-07
.param row_time=1e-06
.param az_time=8.8e-07
.param wr_time=9.2e-07
.param kick_start=1.6e-05
.param arm_start=1.632e-05
.param arm_stop=5.804e-05
.param em_start=1.7e-05
.param em_stop=5.8e-05
.param ramp_lead=5e-07
.param frame_period=6e-05
.param kick_rise={frame_start + kick_start} arm_rise={frame_start + arm_start} arm_fall={frame_start + arm_stop}
.param em_rise={frame_start + em_start} em_fall={frame_start + em_stop}
