pixel start-up from the storage node at 0 V and at VDD

.include benches/parts/frame.spice
.include benches/parts/oled.spice

.param vdata={vrefl + 128 * lsb}

V_vdd vdd 0 {vdd}

* One pixel starts with X at 0 V, the other with X at VDD. Both see the same lines.
X_low data ramp sense kick wr wrb sel selb az azb em armb anode_low vdd 0 pixel
X_high data ramp sense kick wr wrb sel selb az azb em armb anode_high vdd 0 pixel
.ic v(x_low.x)=0 v(x_high.x)={vdd}

* loads
X_oled_low anode_low cathode oled
X_oled_high anode_high cathode oled
V_cathode cathode 0 -5
C_sense sense 0 100f

.control
set num_threads=1
save anode_low anode_high vdd x_low.x x_high.x
tran 10n 120u
let half = v(vdd)[0] / 2

* first and second frame pulses
meas tran low_on1 when v(anode_low)=half rise=1
meas tran low_off1 when v(anode_low)=half fall=1
meas tran low_on2 when v(anode_low)=half rise=2
meas tran low_off2 when v(anode_low)=half fall=2
meas tran high_on1 when v(anode_high)=half rise=1
meas tran high_off1 when v(anode_high)=half fall=1
meas tran high_on2 when v(anode_high)=half rise=2
meas tran high_off2 when v(anode_high)=half fall=2
meas tran x_low_start find v(x_low.x) at=0
meas tran x_high_start find v(x_high.x) at=0

let low_err = abs((low_off1 - low_on1) - (low_off2 - low_on2))
let high_err = abs((high_off1 - high_on1) - (high_off2 - high_on2))
let errors = vector(2)
let errors[0] = low_err
let errors[1] = high_err
let first_pulse_err_pct = 100 * vecmax(errors) / 40e-6
echo "first_pulse_err_pct = $&first_pulse_err_pct"
.endc
.end
