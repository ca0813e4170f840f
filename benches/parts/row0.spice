* Row 0 of the column: its logic at VDDL as the sequencer gives it, the level shifters, the AZ and
* EM line drivers and the kick driver, timed from frame_start of benches/parts/supplies.spice
.include spice/rowdrv.spice

* row 0 logic at VDDL, as the sequencer gives it
V_wr wr_source 0 pwl(0 0 {frame_start} 0 {frame_start + 1n} {vddl} {frame_start + 920n} {vddl}
+ {frame_start + 921n} 0)
R_wr wr_source wr_logic 2k
V_az az_source 0 pwl(0 0
+ {frame_start + 0u} 0 {frame_start + 0u + 1n} {vddl} {frame_start + 0u + 880n} {vddl} {frame_start + 0u + 881n} 0
+ {frame_start + 1u} 0 {frame_start + 1u + 1n} {vddl} {frame_start + 1u + 880n} {vddl} {frame_start + 1u + 881n} 0
+ {frame_start + 2u} 0 {frame_start + 2u + 1n} {vddl} {frame_start + 2u + 880n} {vddl} {frame_start + 2u + 881n} 0
+ {frame_start + 3u} 0 {frame_start + 3u + 1n} {vddl} {frame_start + 3u + 880n} {vddl} {frame_start + 3u + 881n} 0
+ {frame_start + 4u} 0 {frame_start + 4u + 1n} {vddl} {frame_start + 4u + 880n} {vddl} {frame_start + 4u + 881n} 0
+ {frame_start + 5u} 0 {frame_start + 5u + 1n} {vddl} {frame_start + 5u + 880n} {vddl} {frame_start + 5u + 881n} 0
+ {frame_start + 6u} 0 {frame_start + 6u + 1n} {vddl} {frame_start + 6u + 880n} {vddl} {frame_start + 6u + 881n} 0
+ {frame_start + 7u} 0 {frame_start + 7u + 1n} {vddl} {frame_start + 7u + 880n} {vddl} {frame_start + 7u + 881n} 0
+ {frame_start + 8u} 0 {frame_start + 8u + 1n} {vddl} {frame_start + 8u + 880n} {vddl} {frame_start + 8u + 881n} 0
+ {frame_start + 9u} 0 {frame_start + 9u + 1n} {vddl} {frame_start + 9u + 880n} {vddl} {frame_start + 9u + 881n} 0
+ {frame_start + 10u} 0 {frame_start + 10u + 1n} {vddl} {frame_start + 10u + 880n} {vddl} {frame_start + 10u + 881n} 0
+ {frame_start + 11u} 0 {frame_start + 11u + 1n} {vddl} {frame_start + 11u + 880n} {vddl} {frame_start + 11u + 881n} 0
+ {frame_start + 12u} 0 {frame_start + 12u + 1n} {vddl} {frame_start + 12u + 880n} {vddl} {frame_start + 12u + 881n} 0
+ {frame_start + 13u} 0 {frame_start + 13u + 1n} {vddl} {frame_start + 13u + 880n} {vddl} {frame_start + 13u + 881n} 0
+ {frame_start + 14u} 0 {frame_start + 14u + 1n} {vddl} {frame_start + 14u + 880n} {vddl} {frame_start + 14u + 881n} 0
+ {frame_start + 15u} 0 {frame_start + 15u + 1n} {vddl} {frame_start + 15u + 880n} {vddl} {frame_start + 15u + 881n} 0)
R_az az_source az_logic 2k
V_em em_source 0 pwl(0 0 {em_rise - 1n} 0 {em_rise} {vddl} {em_fall - 1n} {vddl} {em_fall} 0)
R_em em_source em_logic 2k

* row driver
X_shift_wr wr_logic wr wrb vddl vdd 0 lshv
X_shift_az az_logic az_shifted azb_shifted vddl vdd 0 lshv
X_shift_em em_logic em_shifted emb_shifted vddl vdd 0 lshv
X_drive_az az_shifted azb_shifted az azb vdd 0 rowdrv
X_drive_em em_shifted emb_shifted em emb vdd 0 rowdrv
X_kick em emb kick vrefh vrefl vdd 0 kickdrv
