tamcolumn pulse width at mid-code through the data path, ramp buffer and one pixel
.include benches/parts/supplies.spice
.include benches/parts/oled.spice

* row 0 logic, shifters and drivers
.include benches/parts/row0.spice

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
X_pixel data ramp sense kick wr wrb 0 vdd az azb em armb anode vdd 0 pixel
X_oled anode cathode oled
VCATHODE cathode 0 -5

V_half half 0 {vdd/2}

* same integration as the column bench: one of 30 samples stopped at the trip on the
* configuration's options
.include benches/parts/trip_options.spice
.include benches/parts/pixel_solver.spice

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
