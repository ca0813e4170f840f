* Row 0 control, ramp, kick and data sources for one-pixel benches
*
* Every waveform repeats with the 60 us frame, so the run length sets the number of frames.
* The bench sets .param vdata (0.8 V + code x 4.6875 mV) and supplies VDD.

* levels
.param vrefl=0.8 vrefh=2.0 lsb=4.6875m
.include benches/parts/timing.spice

* pedestal and ramp start
.include benches/parts/pedestal.spice

* row 0 write
V_wr wr_source 0 PWL(0 0 {edge} {vdd} {wr_time} {vdd} {wr_time + edge} 0 {frame_period} 0) r=0
R_wr wr_source wr 50
V_wrb wrb_source 0 PWL(0 {vdd} {edge} 0 {wr_time} 0 {wr_time + edge} {vdd} {frame_period} {vdd}) r=0
R_wrb wrb_source wrb 50

* Global auto-zero, one pulse a row
V_az az_source 0 PWL(
+ {0} 0 {0 + edge} {vdd} {0 + az_time} {vdd} {0 + az_time + edge} 0
+ {1*row_time} 0 {1*row_time + edge} {vdd} {1*row_time + az_time} {vdd} {1*row_time + az_time + edge} 0
+ {2*row_time} 0 {2*row_time + edge} {vdd} {2*row_time + az_time} {vdd} {2*row_time + az_time + edge} 0
+ {3*row_time} 0 {3*row_time + edge} {vdd} {3*row_time + az_time} {vdd} {3*row_time + az_time + edge} 0
+ {4*row_time} 0 {4*row_time + edge} {vdd} {4*row_time + az_time} {vdd} {4*row_time + az_time + edge} 0
+ {5*row_time} 0 {5*row_time + edge} {vdd} {5*row_time + az_time} {vdd} {5*row_time + az_time + edge} 0
+ {6*row_time} 0 {6*row_time + edge} {vdd} {6*row_time + az_time} {vdd} {6*row_time + az_time + edge} 0
+ {7*row_time} 0 {7*row_time + edge} {vdd} {7*row_time + az_time} {vdd} {7*row_time + az_time + edge} 0
+ {8*row_time} 0 {8*row_time + edge} {vdd} {8*row_time + az_time} {vdd} {8*row_time + az_time + edge} 0
+ {9*row_time} 0 {9*row_time + edge} {vdd} {9*row_time + az_time} {vdd} {9*row_time + az_time + edge} 0
+ {10*row_time} 0 {10*row_time + edge} {vdd} {10*row_time + az_time} {vdd} {10*row_time + az_time + edge} 0
+ {11*row_time} 0 {11*row_time + edge} {vdd} {11*row_time + az_time} {vdd} {11*row_time + az_time + edge} 0
+ {12*row_time} 0 {12*row_time + edge} {vdd} {12*row_time + az_time} {vdd} {12*row_time + az_time + edge} 0
+ {13*row_time} 0 {13*row_time + edge} {vdd} {13*row_time + az_time} {vdd} {13*row_time + az_time + edge} 0
+ {14*row_time} 0 {14*row_time + edge} {vdd} {14*row_time + az_time} {vdd} {14*row_time + az_time + edge} 0
+ {15*row_time} 0 {15*row_time + edge} {vdd} {15*row_time + az_time} {vdd} {15*row_time + az_time + edge} 0
+ {frame_period} 0) r=0
R_az az_source az 50
V_azb azb_source 0 PWL(
+ {0} {vdd} {0 + edge} 0 {0 + az_time} 0 {0 + az_time + edge} {vdd}
+ {1*row_time} {vdd} {1*row_time + edge} 0 {1*row_time + az_time} 0 {1*row_time + az_time + edge} {vdd}
+ {2*row_time} {vdd} {2*row_time + edge} 0 {2*row_time + az_time} 0 {2*row_time + az_time + edge} {vdd}
+ {3*row_time} {vdd} {3*row_time + edge} 0 {3*row_time + az_time} 0 {3*row_time + az_time + edge} {vdd}
+ {4*row_time} {vdd} {4*row_time + edge} 0 {4*row_time + az_time} 0 {4*row_time + az_time + edge} {vdd}
+ {5*row_time} {vdd} {5*row_time + edge} 0 {5*row_time + az_time} 0 {5*row_time + az_time + edge} {vdd}
+ {6*row_time} {vdd} {6*row_time + edge} 0 {6*row_time + az_time} 0 {6*row_time + az_time + edge} {vdd}
+ {7*row_time} {vdd} {7*row_time + edge} 0 {7*row_time + az_time} 0 {7*row_time + az_time + edge} {vdd}
+ {8*row_time} {vdd} {8*row_time + edge} 0 {8*row_time + az_time} 0 {8*row_time + az_time + edge} {vdd}
+ {9*row_time} {vdd} {9*row_time + edge} 0 {9*row_time + az_time} 0 {9*row_time + az_time + edge} {vdd}
+ {10*row_time} {vdd} {10*row_time + edge} 0 {10*row_time + az_time} 0 {10*row_time + az_time + edge} {vdd}
+ {11*row_time} {vdd} {11*row_time + edge} 0 {11*row_time + az_time} 0 {11*row_time + az_time + edge} {vdd}
+ {12*row_time} {vdd} {12*row_time + edge} 0 {12*row_time + az_time} 0 {12*row_time + az_time + edge} {vdd}
+ {13*row_time} {vdd} {13*row_time + edge} 0 {13*row_time + az_time} 0 {13*row_time + az_time + edge} {vdd}
+ {14*row_time} {vdd} {14*row_time + edge} 0 {14*row_time + az_time} 0 {14*row_time + az_time + edge} {vdd}
+ {15*row_time} {vdd} {15*row_time + edge} 0 {15*row_time + az_time} 0 {15*row_time + az_time + edge} {vdd}
+ {frame_period} {vdd}) r=0
R_azb azb_source azb 50

* emission
V_em em_source 0 PWL(0 0 {em_start} 0 {em_start + edge} {vdd} {em_stop} {vdd} {em_stop + edge} 0
+ {frame_period} 0) r=0
R_em em_source em 50

* latch arm, low from ahead of emission to a cycle after its end
V_armb armb_source 0 PWL(0 {vdd} {arm_start} {vdd} {arm_start + edge} 0 {arm_stop} 0 {arm_stop + edge} {vdd}
+ {frame_period} {vdd}) r=0
R_armb armb_source armb 50

* Sense select stays off in a normal frame
V_sel sel_source 0 PWL(0 0 {frame_period} 0) r=0
R_sel sel_source sel 50
V_selb selb_source 0 PWL(0 {vdd} {frame_period} {vdd}) r=0
R_selb selb_source selb 50

* kick, ramp and data lines
V_kick kick_source 0 PWL(0 {vrefl} {kick_start} {vrefl} {kick_start + edge} {vrefh} {em_stop} {vrefh}
+ {em_stop + edge} {vrefl} {frame_period} {vrefl}) r=0
R_kick kick_source kick 50
V_ramp ramp_source 0 PWL(0 {ramp_hold} {em_start - ramp_lead} {ramp_hold} {em_stop} {ramp_stop}
+ {em_stop + 0.2u} {ramp_stop} {em_stop + 1.5u} {ramp_hold} {frame_period} {ramp_hold}) r=0
R_ramp ramp_source ramp 50
V_data data_source 0 {vdata}
R_data data_source data 50
