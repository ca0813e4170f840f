lshv level shifter delays and static current

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* sequencer output gate: high from 6 ns to 55 ns
vin drive 0 pulse(0 {vddl} 5n 1n 1n 49n 100n)
rin drive in 2k

* shifter and its loads
xshift in out outb vddl vdd 0 lshv
cout out 0 20f
coutb outb 0 20f

.control
set num_threads=1
save in out outb vdd vddl i(vdd) i(vddl)
tran 10p 100n
meas tran vdd_level find v(vdd) at=1n
meas tran vddl_level find v(vddl) at=1n
let vmid = vdd_level / 2
let lmid = vddl_level / 2

* delays and edges
meas tran delay_rise trig v(in) val=lmid rise=1 targ v(out) val=vmid rise=1
meas tran delay_fall trig v(in) val=lmid fall=1 targ v(out) val=vmid fall=1
meas tran delayb_fall trig v(in) val=lmid rise=1 targ v(outb) val=vmid fall=1
meas tran delayb_rise trig v(in) val=lmid fall=1 targ v(outb) val=vmid rise=1
let vlo = 0.1 * vdd_level
let vhi = 0.9 * vdd_level
meas tran edge_rise trig v(out) val=vlo rise=1 targ v(out) val=vhi rise=1
meas tran edge_fall trig v(out) val=vhi fall=1 targ v(out) val=vlo fall=1

* static current in each state, and energy of one cycle
meas tran idd_high avg i(vdd) from=40n to=54n
meas tran idd_low avg i(vdd) from=90n to=100n
meas tran iddl_high avg i(vddl) from=40n to=54n
meas tran iddl_low avg i(vddl) from=90n to=100n
meas tran charge_vdd integ i(vdd) from=0n to=100n

let delay_ns = 1e9 * max(max(delay_rise, delay_fall), max(delayb_fall, delayb_rise))
let edge_ns = 1e9 * max(edge_rise, edge_fall)
let static_na = 1e9 * max(max(abs(idd_high), abs(idd_low)), max(abs(iddl_high), abs(iddl_low)))
let energy_pj = -1e12 * charge_vdd * vdd_level
echo "delay_ns = $&delay_ns"
echo "edge_ns = $&edge_ns"
echo "static_na = $&static_na"
echo "energy_pj = $&energy_pj"
.endc

.end
