colbuf settling of full-scale data steps from dac8 into the data line

* supplies, references and bias
vdd vdd 0 {vdd}
vrefh refh_source 0 2.0
rrefh refh_source vrefh 50
vrefl refl_source 0 0.8
rrefl refl_source vrefl 50
ibias vdd ibias 5u
xbias ibias nbias nbias_ramp vdd 0 biasgen
xramp_diode nbias_ramp nbias_ramp 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1

* code 0, then 255 at 100 ns, then 0 at 1100 ns, from level shifters at VDD through 50 ohm
vcode code_source 0 pwl(0 0 100n 0 101n {vdd} 1100n {vdd} 1101n 0)
vcode_bar code_bar_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 1100n 0 1101n {vdd})
rbit0 code_source b0 50
rbar0 code_bar_source bb0 50
rbit1 code_source b1 50
rbar1 code_bar_source bb1 50
rbit2 code_source b2 50
rbar2 code_bar_source bb2 50
rbit3 code_source b3 50
rbar3 code_bar_source bb3 50
rbit4 code_source b4 50
rbar4 code_bar_source bb4 50
rbit5 code_source b5 50
rbar5 code_bar_source bb5 50
rbit6 code_source b6 50
rbar6 code_bar_source bb6 50
rbit7 code_source b7 50
rbar7 code_bar_source bb7 50

* DAC, buffer and data line
xdac vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 data_in vdd 0 dac8
xbuf data_in data nbias vdd 0 colbuf
* Sixteen S_d switches and pixel plates lumped on a kit MIM, plus the column wire
xline data 0 cap_cmim w=23.1u l=23.1u
xwire data 0 cparasitic c=200f

* A second DAC and buffer, on references and bias of their own, drive the extracted array alone, the
* lightest load
vrefh_line refh_line_source 0 2.0
rrefh_line refh_line_source vrefh_line 50
vrefl_line refl_line_source 0 0.8
rrefl_line refl_line_source vrefl_line 50
xdac_line vrefh_line vrefl_line b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 line_in vdd 0 dac8
ibias_line vdd ibias_line 5u
xbias_line ibias_line nbias_line nbias_ramp_line vdd 0 biasgen
xramp_diode_line nbias_ramp_line nbias_ramp_line 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1
xbuf_line line_in data_line nbias_line vdd 0 colbuf
.include benches/parts/data_line.spice

.control
set num_threads=1
save v(data) v(data_in) v(data_line)
tran 1n 2100n 0 2n

* rising step
meas tran final_up find v(data) at=1090n
let error_up = abs(v(data) - final_up)
meas tran last_up when error_up=2.34m cross=last from=100n to=1090n
let settle_up_ns = (last_up - 100n) * 1e9

* falling step
meas tran final_down find v(data) at=2090n
let error_down = abs(v(data) - final_down)
meas tran last_down when error_down=2.34m cross=last from=1100n to=2090n
let settle_down_ns = (last_down - 1100n) * 1e9

* the same steps on the extracted line
meas tran line_final_up find v(data_line) at=1090n
let line_error_up = abs(v(data_line) - line_final_up)
meas tran line_last_up when line_error_up=2.34m cross=last from=100n to=1090n
let line_up_ns = (line_last_up - 100n) * 1e9
meas tran line_final_down find v(data_line) at=2090n
let line_error_down = abs(v(data_line) - line_final_down)
meas tran line_last_down when line_error_down=2.34m cross=last from=1100n to=2090n
let line_down_ns = (line_last_down - 1100n) * 1e9

let lumped_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns)) / 2
let line_ns = (line_up_ns + line_down_ns + abs(line_up_ns - line_down_ns)) / 2
let settle_ns = (lumped_ns + line_ns + abs(lumped_ns - line_ns)) / 2
print final_up final_down settle_up_ns settle_down_ns line_up_ns line_down_ns settle_ns

* data line for the datasheet
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(data) v(data_line)
.endc

.end
