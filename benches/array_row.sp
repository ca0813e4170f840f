pixel array alone, one frame with a different code in every row

.include benches/parts/frame.spice
.include benches/parts/oled.spice

* Row 0's write and the sense selects come from frame.spice, whose DC data source is left unused
.param vdata={vrefl}

* codes of rows 0 to 15, both halves of the DAC range and full-scale steps on the data line
.param code0=1 code1=255 code2=2 code3=254 code4=127 code5=128 code6=32 code7=224
.param code8=64 code9=192 code10=96 code11=160 code12=16 code13=240 code14=8 code15=200

* the same codes, and the ramp's LSB time, for the measures below
.csparam code0={code0} code1={code1} code2={code2} code3={code3} code4={code4} code5={code5}
.csparam code6={code6} code7={code7} code8={code8} code9={code9} code10={code10} code11={code11}
.csparam code12={code12} code13={code13} code14={code14} code15={code15}
.csparam lsb_time={lsb / ramp_slope}

* to a microsecond after EM falls
* The 2 ns maximum step keeps the tt frame clear of "timestep too small" as a latch clears
* (failure note "Array bench stopped at the slow corner").
.tran 10n {em_stop + 1u} 0 2n

* data line, each code set one clock cycle before its row's write
V_column_data column_data_source 0 PWL(0 {vrefl + code0*lsb}
+ {1*row_time - cycle} {vrefl + code0*lsb} {1*row_time - cycle + edge} {vrefl + code1*lsb}
+ {2*row_time - cycle} {vrefl + code1*lsb} {2*row_time - cycle + edge} {vrefl + code2*lsb}
+ {3*row_time - cycle} {vrefl + code2*lsb} {3*row_time - cycle + edge} {vrefl + code3*lsb}
+ {4*row_time - cycle} {vrefl + code3*lsb} {4*row_time - cycle + edge} {vrefl + code4*lsb}
+ {5*row_time - cycle} {vrefl + code4*lsb} {5*row_time - cycle + edge} {vrefl + code5*lsb}
+ {6*row_time - cycle} {vrefl + code5*lsb} {6*row_time - cycle + edge} {vrefl + code6*lsb}
+ {7*row_time - cycle} {vrefl + code6*lsb} {7*row_time - cycle + edge} {vrefl + code7*lsb}
+ {8*row_time - cycle} {vrefl + code7*lsb} {8*row_time - cycle + edge} {vrefl + code8*lsb}
+ {9*row_time - cycle} {vrefl + code8*lsb} {9*row_time - cycle + edge} {vrefl + code9*lsb}
+ {10*row_time - cycle} {vrefl + code9*lsb} {10*row_time - cycle + edge} {vrefl + code10*lsb}
+ {11*row_time - cycle} {vrefl + code10*lsb} {11*row_time - cycle + edge} {vrefl + code11*lsb}
+ {12*row_time - cycle} {vrefl + code11*lsb} {12*row_time - cycle + edge} {vrefl + code12*lsb}
+ {13*row_time - cycle} {vrefl + code12*lsb} {13*row_time - cycle + edge} {vrefl + code13*lsb}
+ {14*row_time - cycle} {vrefl + code13*lsb} {14*row_time - cycle + edge} {vrefl + code14*lsb}
+ {15*row_time - cycle} {vrefl + code14*lsb} {15*row_time - cycle + edge} {vrefl + code15*lsb}
+ {frame_period} {vrefl + code15*lsb}) r=0
R_column_data column_data_source column_data 50

* writes of rows 1 to 15 through 50 ohm, as row 0's in frame.spice
.subckt row_write wr wrb vdd_level=3.3 start=0
V_wr wr_source 0 PWL(0 0 {start} 0 {start + edge} {vdd_level} {start + wr_time} {vdd_level}
+ {start + wr_time + edge} 0 {frame_period} 0) r=0
R_wr wr_source wr 50
V_wrb wrb_source 0 PWL(0 {vdd_level} {start} {vdd_level} {start + edge} 0 {start + wr_time} 0
+ {start + wr_time + edge} {vdd_level} {frame_period} {vdd_level}) r=0
R_wrb wrb_source wrb 50
.ends row_write

X_row1 wr1 wrb1 row_write vdd_level={vdd} start={1*row_time}
X_row2 wr2 wrb2 row_write vdd_level={vdd} start={2*row_time}
X_row3 wr3 wrb3 row_write vdd_level={vdd} start={3*row_time}
X_row4 wr4 wrb4 row_write vdd_level={vdd} start={4*row_time}
X_row5 wr5 wrb5 row_write vdd_level={vdd} start={5*row_time}
X_row6 wr6 wrb6 row_write vdd_level={vdd} start={6*row_time}
X_row7 wr7 wrb7 row_write vdd_level={vdd} start={7*row_time}
X_row8 wr8 wrb8 row_write vdd_level={vdd} start={8*row_time}
X_row9 wr9 wrb9 row_write vdd_level={vdd} start={9*row_time}
X_row10 wr10 wrb10 row_write vdd_level={vdd} start={10*row_time}
X_row11 wr11 wrb11 row_write vdd_level={vdd} start={11*row_time}
X_row12 wr12 wrb12 row_write vdd_level={vdd} start={12*row_time}
X_row13 wr13 wrb13 row_write vdd_level={vdd} start={13*row_time}
X_row14 wr14 wrb14 row_write vdd_level={vdd} start={14*row_time}
X_row15 wr15 wrb15 row_write vdd_level={vdd} start={15*row_time}

V_vdd vdd 0 {vdd}

X_array column_data ramp sense kick
+ wr wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ wrb wrb1 wrb2 wrb3 wrb4 wrb5 wrb6 wrb7 wrb8 wrb9 wrb10 wrb11 wrb12 wrb13 wrb14 wrb15
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ selb selb selb selb selb selb selb selb selb selb selb selb selb selb selb selb
+ az azb em armb
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ vdd 0 pixel_array

* loads
X_oled0 anode0 cathode oled
X_oled1 anode1 cathode oled
X_oled2 anode2 cathode oled
X_oled3 anode3 cathode oled
X_oled4 anode4 cathode oled
X_oled5 anode5 cathode oled
X_oled6 anode6 cathode oled
X_oled7 anode7 cathode oled
X_oled8 anode8 cathode oled
X_oled9 anode9 cathode oled
X_oled10 anode10 cathode oled
X_oled11 anode11 cathode oled
X_oled12 anode12 cathode oled
X_oled13 anode13 cathode oled
X_oled14 anode14 cathode oled
X_oled15 anode15 cathode oled
V_cathode cathode 0 -5
C_sense sense 0 100f

.control
set num_threads=1
save vdd v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7)
+ v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
run

let half = v(vdd)[0] / 2
* a pixel is within 2% FS of its code's width (code - 1/2) LSB, FS being 256 LSB
let full_scale = 256 * lsb_time
let pixels_ok = 0
let worst_error = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let above = v(anode$row) gt half
  let last = length(above) - 1
  let changes = mean(abs(above[1,last] - above[0,last - 1])) * last
  let first = above[0]
  * Only an anode that starts low and crosses half VDD exactly twice has a width, so both
  * measures below always find their edge.
  if first = 0 & changes gt 1.5 & changes lt 2.5
    meas tran t_on when v(anode$row)=half rise=1
    meas tran t_off when v(anode$row)=half fall=1
    let code = code$row
    let width_error = abs(t_off - t_on - (code - 0.5) * lsb_time)
    if width_error le 0.02 * full_scale
      let pixels_ok = pixels_ok + 1
    end
    if width_error gt worst_error
      let worst_error = width_error
    end
  end
end
let worst_error_pct = 100 * worst_error / full_scale
echo "pixels_ok = $&pixels_ok"
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
