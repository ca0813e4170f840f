colbuf following error over the data range

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias nbias nbias_ramp vdd 0 biasgen
xramp_diode nbias_ramp nbias_ramp 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1

* input through the source impedance
vin source 0 1.4
rin source in 50

* buffer and data line
xbuf in out nbias vdd 0 colbuf
xline out 0 cap_cmim w=23.1u l=23.1u
xwire out 0 cparasitic c=200f

.control
set num_threads=1
save v(in) v(out)
dc vin 0.8 2.0 0.6
let error = 1000 * (v(out) - v(in))
let err_low_mv = error[0]
let err_mid_mv = error[1]
let err_high_mv = error[2]
let low_step = abs(err_low_mv - err_mid_mv)
let high_step = abs(err_high_mv - err_mid_mv)
let span_mv = (low_step + high_step + abs(low_step - high_step)) / 2
print err_low_mv err_mid_mv err_high_mv span_mv
.endc

.end
