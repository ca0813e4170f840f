tamcolumn pulse width at mid-code through the data path, ramp buffer and one pixel
.include spice/rowdrv.spice
.include benches/parts/supplies.spice
.include benches/parts/oled.spice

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

* data path at code 128, ramp buffer
X_bias ibias nbias_data nbias_ramp vdd 0 biasgen
X_dac vrefh vrefl vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd dac_out vdd 0 dac8
X_colbuf dac_out data nbias_data vdd 0 colbuf
X_rampbuf ramp_in ramp nbias_ramp vdd 0 rampbuf

* The other 15 pixels load the lines: about 4 fF each on DATA and 10 fF each on RAMP, with 320 um of wire.
X_data_line data 0 cap_cmim w=8u l=8u
X_ramp_line ramp 0 cap_cmim w=11u l=11u
X_sense_line sense 0 cap_cmim w=5u l=5u

* pixel under test with its OLED stack
X_pixel data ramp sense kick wr wrb 0 vdd az azb em emb anode vdd 0 pixel
X_oled anode cathode oled
VCATHODE cathode 0 -5

V_half half 0 {vdd/2}

.control
set num_threads=1
save v(anode) v(half)
tran 20n 58.9u
meas tran t_on when v(anode)=v(half) rise=1
meas tran t_off when v(anode)=v(half) fall=1
let pw_mid_pct = (t_off - t_on) / 40e-6 * 100
let pw_error_pct = pw_mid_pct - 127.5 / 256 * 100
print pw_mid_pct pw_error_pct
.endc
.end
