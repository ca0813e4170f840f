rampbuf following error over the ramp range

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias nbias_spare nbias vdd 0 biasgen
xspare_diode nbias_spare nbias_spare 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1

* ramp through the cable, held at 1.25 V and then rising at 30 mV/us through 1.4 V
vin source 0 dc 1.4 pwl(0 1.25 5u 1.25 15u 1.55)
rin source in 50
cin in 0 20p

* buffer and ramp line
vbuf vdd_buf 0 {vdd}
xbuf in out nbias vdd_buf 0 rampbuf
xwire out 0 cparasitic c=1.1p
.include benches/parts/ramp_pixels.sp

.control
set num_threads=1
save v(in) v(out) i(vbuf)

dc vin 0.8 2.0 0.6
let error = 1000 * (v(out) - v(in))
let err_low_mv = error[0]
let err_mid_mv = error[1]
let err_high_mv = error[2]
let low_step = abs(err_low_mv - err_mid_mv)
let high_step = abs(err_high_mv - err_mid_mv)
let span_mv = max(low_step, high_step)
echo "err_low_mv = $&err_low_mv"
echo "err_mid_mv = $&err_mid_mv"
echo "err_high_mv = $&err_high_mv"
echo "span_mv = $&span_mv"
set err_mid = $&err_mid_mv

tran 20n 15u
let track = 1000 * (v(in) - v(out))
meas tran ramp_mid when v(in) = 1.4 rise = 1
meas tran track_mid find track at = ramp_mid
let lag_mv = track_mid + $err_mid
echo "lag_mv = $&lag_mv"

* supply current of the buffer alone, with the ramp held
meas tran idd avg i(vbuf) from=1u to=5u
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
.endc

.end
