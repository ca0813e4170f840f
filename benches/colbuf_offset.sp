colbuf input offset in unity gain at 1.4 V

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
op
let offset_mv = 1000 * (v(out) - v(in))
print offset_mv
.endc

.end
