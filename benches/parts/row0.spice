* Row 0 of the column: its logic at VDDL as the sequencer gives it, the level shifters, the AZ,
* EM and ARM line drivers and the kick driver, timed from frame_start of benches/parts/supplies.spice
.include spice/rowdrv.spice

* row 0 logic at VDDL, as the sequencer gives it
V_wr wr_source 0 pwl(0 0 {frame_start} 0 {frame_start + edge} {vddl} {frame_start + wr_time} {vddl}
+ {frame_start + wr_time + edge} 0)
R_wr wr_source wr_logic 2k
V_az az_source 0 pwl(0 0
+ {frame_start} 0 {frame_start + edge} {vddl} {frame_start + az_time} {vddl} {frame_start + az_time + edge} 0
+ {frame_start + 1*row_time} 0 {frame_start + 1*row_time + edge} {vddl} {frame_start + 1*row_time + az_time} {vddl} {frame_start + 1*row_time + az_time + edge} 0
+ {frame_start + 2*row_time} 0 {frame_start + 2*row_time + edge} {vddl} {frame_start + 2*row_time + az_time} {vddl} {frame_start + 2*row_time + az_time + edge} 0
+ {frame_start + 3*row_time} 0 {frame_start + 3*row_time + edge} {vddl} {frame_start + 3*row_time + az_time} {vddl} {frame_start + 3*row_time + az_time + edge} 0
+ {frame_start + 4*row_time} 0 {frame_start + 4*row_time + edge} {vddl} {frame_start + 4*row_time + az_time} {vddl} {frame_start + 4*row_time + az_time + edge} 0
+ {frame_start + 5*row_time} 0 {frame_start + 5*row_time + edge} {vddl} {frame_start + 5*row_time + az_time} {vddl} {frame_start + 5*row_time + az_time + edge} 0
+ {frame_start + 6*row_time} 0 {frame_start + 6*row_time + edge} {vddl} {frame_start + 6*row_time + az_time} {vddl} {frame_start + 6*row_time + az_time + edge} 0
+ {frame_start + 7*row_time} 0 {frame_start + 7*row_time + edge} {vddl} {frame_start + 7*row_time + az_time} {vddl} {frame_start + 7*row_time + az_time + edge} 0
+ {frame_start + 8*row_time} 0 {frame_start + 8*row_time + edge} {vddl} {frame_start + 8*row_time + az_time} {vddl} {frame_start + 8*row_time + az_time + edge} 0
+ {frame_start + 9*row_time} 0 {frame_start + 9*row_time + edge} {vddl} {frame_start + 9*row_time + az_time} {vddl} {frame_start + 9*row_time + az_time + edge} 0
+ {frame_start + 10*row_time} 0 {frame_start + 10*row_time + edge} {vddl} {frame_start + 10*row_time + az_time} {vddl} {frame_start + 10*row_time + az_time + edge} 0
+ {frame_start + 11*row_time} 0 {frame_start + 11*row_time + edge} {vddl} {frame_start + 11*row_time + az_time} {vddl} {frame_start + 11*row_time + az_time + edge} 0
+ {frame_start + 12*row_time} 0 {frame_start + 12*row_time + edge} {vddl} {frame_start + 12*row_time + az_time} {vddl} {frame_start + 12*row_time + az_time + edge} 0
+ {frame_start + 13*row_time} 0 {frame_start + 13*row_time + edge} {vddl} {frame_start + 13*row_time + az_time} {vddl} {frame_start + 13*row_time + az_time + edge} 0
+ {frame_start + 14*row_time} 0 {frame_start + 14*row_time + edge} {vddl} {frame_start + 14*row_time + az_time} {vddl} {frame_start + 14*row_time + az_time + edge} 0
+ {frame_start + 15*row_time} 0 {frame_start + 15*row_time + edge} {vddl} {frame_start + 15*row_time + az_time} {vddl} {frame_start + 15*row_time + az_time + edge} 0)
R_az az_source az_logic 2k
V_em em_source 0 pwl(0 0 {em_rise - edge} 0 {em_rise} {vddl} {em_fall - edge} {vddl} {em_fall} 0)
R_em em_source em_logic 2k
V_kick kick_source 0 pwl(0 0 {kick_rise - edge} 0 {kick_rise} {vddl} {em_fall - edge} {vddl} {em_fall} 0)
R_kick kick_source kick_logic 2k
V_arm arm_source 0 pwl(0 0 {arm_rise - edge} 0 {arm_rise} {vddl} {arm_fall - edge} {vddl} {arm_fall} 0)
R_arm arm_source arm_logic 2k

* row driver
X_shift_wr wr_logic wr wrb vddl vdd 0 lshv
X_shift_az az_logic az_shifted azb_shifted vddl vdd 0 lshv
X_shift_em em_logic em_shifted emb_shifted vddl vdd 0 lshv
X_shift_kick kick_logic kick_shifted kickb_shifted vddl vdd 0 lshv
X_shift_arm arm_logic arm_shifted armb_shifted vddl vdd 0 lshv
X_drive_az az_shifted azb_shifted az azb vdd 0 rowdrv
X_drive_em em_shifted emb_shifted em emb vdd 0 rowdrv
X_drive_arm arm_shifted armb_shifted arm armb vdd 0 rowdrv
X_kick kick_shifted kickb_shifted kick vrefh vrefl vdd 0 kickdrv
