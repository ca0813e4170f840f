* The extracted pixel array on data_line, every row idle: the lightest load that colbuf drives
* ramp and kick lines at mid-range
vline_mid line_mid_source 0 1.4
rline_ramp line_mid_source line_ramp 50
rline_kick line_mid_source line_kick 50
XLINE data_line line_ramp line_sense line_kick
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 vdd
+ line_anode0 line_anode1 line_anode2 line_anode3 line_anode4 line_anode5 line_anode6 line_anode7 line_anode8 line_anode9 line_anode10 line_anode11 line_anode12 line_anode13 line_anode14 line_anode15
+ vdd 0 pixel_array
