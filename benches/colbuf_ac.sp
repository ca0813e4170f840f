colbuf loop gain into the data line

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias nbias nbias_ramp vdd 0 biasgen
xramp_diode nbias_ramp nbias_ramp 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1

* input at mid-range through the source impedance
vin source 0 dc 1.4 ac 1
rin source in 50

* buffer into sixteen lumped switches and plates with the column wire
xbuf in out nbias vdd 0 colbuf
xline out 0 cap_cmim w=23.1u l=23.1u
xwire out 0 cparasitic c=200f

* The buffer is compensated by its load, so the lightest load has the least margin: a second
* copy, on a bias of its own, drives the extracted array alone with no row written.
rin_line source in_line 50
ibias_line vdd ibias_line 5u
xbias_line ibias_line nbias_line nbias_ramp_line vdd 0 biasgen
xramp_diode_line nbias_ramp_line nbias_ramp_line 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1
xbuf_line in_line data_line nbias_line vdd 0 colbuf
.include benches/parts/data_line.spice

* The feedback wire is inside the cell, so the loop is not broken. With a
* feedback factor of exactly one, the closed-loop gain H estimates the loop gain
* as T = H / (1 - H) = v(out) / (v(in) - v(out)). With the 1 pF lump this reads
* 2 to 3 degrees above a copy broken at the feedback gate. With the array alone it
* reads far above the loop's return ratio, because the input and the feedback gate
* reach OUT by different paths.
.control
set num_threads=1
save v(in) v(out) v(in_line) v(data_line)
ac dec 40 1k 1g

* lumped load
let loop = v(out) / (v(in) - v(out))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db = 0
meas ac phase_at_unity find loop_phase at = unity_hz
meas ac dc_gain_db find loop_db at = 1k
let lumped_margin_deg = 180 + phase_at_unity

* extracted line
let loop_line = v(data_line) / (v(in_line) - v(data_line))
let loop_line_db = db(loop_line)
let loop_line_phase = 180 / pi * cph(loop_line)
meas ac line_unity_hz when loop_line_db = 0
meas ac line_phase_at_unity find loop_line_phase at = line_unity_hz
let line_margin_deg = 180 + line_phase_at_unity

let phase_margin_deg = (lumped_margin_deg + line_margin_deg - abs(lumped_margin_deg - line_margin_deg)) / 2
print dc_gain_db unity_hz line_unity_hz lumped_margin_deg line_margin_deg phase_margin_deg

* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
let lumped_db = loop_db
let lumped_phase = loop_phase
let line_db = loop_line_db
let line_phase = loop_line_phase
wrdata loop.txt lumped_db lumped_phase line_db line_phase
.endc

.end
