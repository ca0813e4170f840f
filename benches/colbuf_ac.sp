colbuf loop gain into the data line

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias nbias nbias_ramp vdd 0 biasgen
xramp_diode nbias_ramp nbias_ramp 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1

* input at mid-range through the source impedance
vin source 0 dc 1.4 ac 1
rin source in 50

* buffer and data line
xbuf in out nbias vdd 0 colbuf
xline out 0 cap_cmim w=23.1u l=23.1u
xwire out 0 cparasitic c=200f

* The feedback wire is inside the cell, so the loop is not broken. With a
* feedback factor of exactly one, the closed-loop gain H gives the loop gain
* as T = H / (1 - H) = v(out) / (v(in) - v(out)). Note that this reads 2 to 3
* degrees above a copy of the cell broken at the feedback gate with 1 MH and 1 F,
* because feedthrough from IN counts as loop gain here.
.control
set num_threads=1
save v(in) v(out)
ac dec 40 1k 1g
let loop = v(out) / (v(in) - v(out))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db = 0
meas ac phase_at_unity find loop_phase at = unity_hz
meas ac dc_gain_db find loop_db at = 1k
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_hz phase_margin_deg
.endc

.end
