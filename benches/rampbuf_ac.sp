rampbuf loop gain into the ramp line

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias nbias_light nbias_heavy vdd 0 biasgen

* ramp at mid-range through the cable
vin source 0 dc 1.4 ac 1
rin source in 50
cin in 0 20p

* light line: wire alone
xlight in out_light nbias_light vdd 0 rampbuf
xwire_light out_light 0 cparasitic c=500f

* heavy line: wire and 16 coupling capacitors through their switches
xheavy in out nbias_heavy vdd 0 rampbuf
xwire_heavy out 0 cparasitic c=1.1p
.include benches/parts/ramp_pixels.sp

* The feedback wire is inside the cell, so the loop is not broken. With a
* feedback factor of exactly one, the closed-loop gain H gives the loop gain
* as T = H / (1 - H) = v(out) / (v(in) - v(out)).
.control
set num_threads=1
save v(in) v(out_light) v(out)
ac dec 40 1 1g

let loop = v(out_light) / (v(in) - v(out_light))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_light_hz when loop_db = 0
meas ac phase_light find loop_phase at = unity_light_hz
meas ac dc_gain_db find loop_db at = 1

let light_db = loop_db
let light_phase = loop_phase
let loop = v(out) / (v(in) - v(out))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_heavy_hz when loop_db = 0
meas ac phase_heavy find loop_phase at = unity_heavy_hz

let margin_light_deg = 180 + phase_light
let margin_heavy_deg = 180 + phase_heavy
let phase_margin_deg = min(margin_light_deg, margin_heavy_deg)
print dc_gain_db unity_light_hz unity_heavy_hz margin_light_deg margin_heavy_deg phase_margin_deg

* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
let heavy_db = loop_db
let heavy_phase = loop_phase
wrdata loop.txt light_db light_phase heavy_db heavy_phase
.endc

.end
