sensecomp decisions, decision time and power

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* clock from the sequencer: 25 MHz, high from 21 ns in each 40 ns cycle
vclk clock 0 pulse(0 {vddl} 20n 1n 1n 19n 40n)
rclk clock clk 2k

* sense line: one value a cycle, changed in the middle of the low phase
.param high = {vdd / 2 + 0.2}
.param low = {vdd / 2 - 0.2}
vsense sense 0 pwl(0 {high} 50n {high} 51n {low} 90n {low} 91n {vdd} 130n {vdd} 131n 0
+ 170n 0 171n {high} 210n {high} 211n {low} 250n {low} 251n {vdd} 290n {vdd} 291n 0)
rsense sense inp 10k
csense inp 0 200f

xcomp inp clk out vdd vddl 0 sensecomp
cout out 0 5f

.control
set num_threads=1
save clk out inp vdd vddl i(vdd) i(vddl)
tran 20p 340n

meas tran vdd_level find v(vdd) at=1n
meas tran vddl_level find v(vddl) at=1n
let half = vddl_level / 2

* decision time from each clock edge to the output edge, from the second cycle on,
* because the output may start at either level
meas tran decide2 trig v(clk) val=half rise=2 targ v(out) val=half td=60n fall=1
meas tran decide3 trig v(clk) val=half rise=3 targ v(out) val=half td=100n rise=1
meas tran decide4 trig v(clk) val=half rise=4 targ v(out) val=half td=140n fall=1
meas tran decide5 trig v(clk) val=half rise=5 targ v(out) val=half td=180n rise=1
meas tran decide6 trig v(clk) val=half rise=6 targ v(out) val=half td=220n fall=1
meas tran decide7 trig v(clk) val=half rise=7 targ v(out) val=half td=260n rise=1
meas tran decide8 trig v(clk) val=half rise=8 targ v(out) val=half td=300n fall=1
let decide_ns = 1e9 * max(max(max(decide2, decide3), max(decide4, decide5)), max(max(decide6, decide7), decide8))

* output just before each following clock edge: 1, 0, 1, 0, ...
meas tran held1 find v(out) at=59n
meas tran held2 find v(out) at=99n
meas tran held3 find v(out) at=139n
meas tran held4 find v(out) at=179n
meas tran held5 find v(out) at=219n
meas tran held6 find v(out) at=259n
meas tran held7 find v(out) at=299n
meas tran held8 find v(out) at=339n
let ones = (held1 gt half) + (held3 gt half) + (held5 gt half) + (held7 gt half)
let zeros = (held2 lt half) + (held4 lt half) + (held6 lt half) + (held8 lt half)
let wrong = 8 - ones - zeros

* power over four whole cycles
meas tran charge_vdd integ i(vdd) from=180n to=340n
meas tran charge_vddl integ i(vddl) from=180n to=340n
let power_uw = -1e6 * (charge_vdd * vdd_level + charge_vddl * vddl_level) / 160n

echo "decide_ns = $&decide_ns"
echo "wrong = $&wrong"
echo "power_uw = $&power_uw"
.endc

.end
