pixel pulse widths at codes 1, 128 and 255

.include benches/parts/frame.spice
.include benches/parts/oled.spice

.param code=128
.param vdata={vrefl + code * lsb}

V_vdd vdd 0 {vdd}
X_pixel data ramp sense kick wr wrb sel selb az azb em armb anode vdd 0 pixel

* loads
X_oled anode cathode oled
V_cathode cathode 0 -5
C_sense sense 0 100f

.control
set num_threads=1
save anode vdd i(V_vdd)
let codes = vector(3)
let codes[0] = 1
let codes[1] = 128
let codes[2] = 255
let widths = vector(3)
let errors = vector(3)
let powers = vector(3)
let index = 0
while index < 3
  let k = codes[index]
  alterparam code = $&k
  reset
  tran 10n 60u
  let half = v(vdd)[0] / 2
  * A failed measure must not pass for a width, so the edges start 1 ms apart the wrong way.
  let t_on = 1e-3
  let t_off = 0
  meas tran t_on when v(anode)=half rise=1
  meas tran t_off when v(anode)=half fall=1
  meas tran supply_avg avg i(V_vdd) from=0 to=60u
  let widths[index] = t_off - t_on
  let powers[index] = -1e6 * supply_avg * v(vdd)[0]
  let errors[index] = 100 * (widths[index] - (k - 0.5) * 156.25e-9) / 40e-6
  let index = index + 1
end

let pw_1_us = 1e6 * widths[0]
let pw_128_us = 1e6 * widths[1]
let pw_255_us = 1e6 * widths[2]
let pw_err_1_pct = errors[0]
let pw_err_128_pct = errors[1]
let pw_err_255_pct = errors[2]
let systematic_pct = mean(errors)
* supply of the pixel and its OLED
let pixel_uw = mean(powers)
echo "pw_1_us = $&pw_1_us"
echo "pw_128_us = $&pw_128_us"
echo "pw_255_us = $&pw_255_us"
echo "pw_err_1_pct = $&pw_err_1_pct"
echo "pw_err_128_pct = $&pw_err_128_pct"
echo "pw_err_255_pct = $&pw_err_255_pct"
echo "systematic_pct = $&systematic_pct"
echo "pixel_uw = $&pixel_uw"
.endc
.end
