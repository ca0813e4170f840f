* Bench supplies, references, bias and ramp, timed from the frame start
.include benches/parts/pedestal.spice

* frame timing: the sequencer starts on the clock edge at 200.5 ns
.param frame_start=200.5n
.param em_rise={frame_start + 17u}
.param em_fall={frame_start + 58u}

* supplies and references through 50 ohm
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 50
CVDD vdd 0 10n
VVDDL vddl_source 0 {vddl}
RVDDL vddl_source vddl 50
CVDDL vddl 0 10n
VREFH vrefh_source 0 2.0
RREFH vrefh_source vrefh 50
VREFL vrefl_source 0 0.8
RREFL vrefl_source vrefl 50
IBIAS 0 ibias 5u

* ramp through 50 ohm and 20 pF of cable
VRAMP ramp_source 0 pwl(0 {ramp_start} {em_rise} {ramp_start} {em_fall} {ramp_start + 1.23}
+ {em_fall + 0.2u} {ramp_start + 1.23} {em_fall + 1.5u} {ramp_start})
RRAMP ramp_source ramp_in 50
CRAMP ramp_in 0 20p

* power drawn from the bench, every supply, reference and bias
BPOWER power 0 V = v(vdd)*(-i(VVDD)) + v(vddl)*(-i(VVDDL)) + v(vrefh)*(-i(VREFH))
+ + v(vrefl)*(-i(VREFL)) + v(ibias)*5u + v(ramp_in)*(-i(VRAMP))
