* Row 0 control, ramp, kick and data sources for one-pixel benches
*
* Every waveform repeats with the 60 us frame, so the run length sets the number of frames.
* The bench sets .param vdata (0.8 V + code x 4.6875 mV) and supplies VDD.

* levels
.param vrefl=0.8 vrefh=2.0 lsb=4.6875m
.param frame_period=60u

* pedestal and ramp start
.include benches/parts/pedestal.spice
.param ramp_stop={ramp_start + 30e3 * 41u}

* row 0 write
V_wr wr_source 0 PWL(0 0 1n {vdd} 920n {vdd} 921n 0 {frame_period} 0) r=0
R_wr wr_source wr 50
V_wrb wrb_source 0 PWL(0 {vdd} 1n 0 920n 0 921n {vdd} {frame_period} {vdd}) r=0
R_wrb wrb_source wrb 50

* Global auto-zero, one pulse a row
V_az az_source 0 PWL(
+ 0 0 1n {vdd} 880n {vdd} 881n 0 1u 0 1.001u {vdd} 1.88u {vdd} 1.881u 0 2u 0
+ 2.001u {vdd} 2.88u {vdd} 2.881u 0 3u 0 3.001u {vdd} 3.88u {vdd} 3.881u 0 4u 0 4.001u {vdd}
+ 4.88u {vdd} 4.881u 0 5u 0 5.001u {vdd} 5.88u {vdd} 5.881u 0 6u 0 6.001u {vdd} 6.88u {vdd}
+ 6.881u 0 7u 0 7.001u {vdd} 7.88u {vdd} 7.881u 0 8u 0 8.001u {vdd} 8.88u {vdd} 8.881u 0 9u 0
+ 9.001u {vdd} 9.88u {vdd} 9.881u 0 10u 0 10.001u {vdd} 10.88u {vdd} 10.881u 0 11u 0
+ 11.001u {vdd} 11.88u {vdd} 11.881u 0 12u 0 12.001u {vdd} 12.88u {vdd} 12.881u 0 13u 0
+ 13.001u {vdd} 13.88u {vdd} 13.881u 0 14u 0 14.001u {vdd} 14.88u {vdd} 14.881u 0 15u 0
+ 15.001u {vdd} 15.88u {vdd} 15.881u 0 {frame_period} 0) r=0
R_az az_source az 50
V_azb azb_source 0 PWL(
+ 0 {vdd} 1n 0 880n 0 881n {vdd} 1u {vdd} 1.001u 0 1.88u 0 1.881u {vdd} 2u {vdd}
+ 2.001u 0 2.88u 0 2.881u {vdd} 3u {vdd} 3.001u 0 3.88u 0 3.881u {vdd} 4u {vdd} 4.001u 0
+ 4.88u 0 4.881u {vdd} 5u {vdd} 5.001u 0 5.88u 0 5.881u {vdd} 6u {vdd} 6.001u 0 6.88u 0
+ 6.881u {vdd} 7u {vdd} 7.001u 0 7.88u 0 7.881u {vdd} 8u {vdd} 8.001u 0 8.88u 0 8.881u {vdd}
+ 9u {vdd} 9.001u 0 9.88u 0 9.881u {vdd} 10u {vdd} 10.001u 0 10.88u 0 10.881u {vdd} 11u {vdd}
+ 11.001u 0 11.88u 0 11.881u {vdd} 12u {vdd} 12.001u 0 12.88u 0 12.881u {vdd} 13u {vdd}
+ 13.001u 0 13.88u 0 13.881u {vdd} 14u {vdd} 14.001u 0 14.88u 0 14.881u {vdd} 15u {vdd}
+ 15.001u 0 15.88u 0 15.881u {vdd} {frame_period} {vdd}) r=0
R_azb azb_source azb 50

* emission
V_em em_source 0 PWL(0 0 17u 0 17.001u {vdd} 58u {vdd} 58.001u 0 {frame_period} 0) r=0
R_em em_source em 50
V_emb emb_source 0 PWL(0 {vdd} 17u {vdd} 17.001u 0 58u 0 58.001u {vdd} {frame_period} {vdd}) r=0
R_emb emb_source emb 50

* Sense select stays off in a normal frame
V_sel sel_source 0 PWL(0 0 {frame_period} 0) r=0
R_sel sel_source sel 50
V_selb selb_source 0 PWL(0 {vdd} {frame_period} {vdd}) r=0
R_selb selb_source selb 50

* kick, ramp and data lines
V_kick kick_source 0 PWL(0 {vrefl} 17u {vrefl} 17.001u {vrefh} 58u {vrefh} 58.001u {vrefl}
+ {frame_period} {vrefl}) r=0
R_kick kick_source kick 50
V_ramp ramp_source 0 PWL(0 {ramp_start} 17u {ramp_start} 58u {ramp_stop} 58.2u {ramp_stop}
+ 59.5u {ramp_start} {frame_period} {ramp_start}) r=0
R_ramp ramp_source ramp 50
V_data data_source 0 {vdata}
R_data data_source data 50
