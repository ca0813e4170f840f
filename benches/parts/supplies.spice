* Bench supplies, references, bias and ramp, timed from the frame start

.include benches/parts/timing.spice
.include benches/parts/pedestal.spice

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

* The supplies' levels as the operating point's first guess. ngspice holds a nodeset only in its
* first iterations, so the solution is the circuit's own. Without it Newton on the kit's OSDI
* devices ran VDD to NaN in the operating point of pixel_mc and the test mode's trim decks.
.nodeset v(vdd)={vdd} v(vddl)={vddl} v(vrefh)=2.0 v(vrefl)=0.8

* ramp through 50 ohm and 20 pF of cable
VRAMP ramp_source 0 pwl(0 {ramp_hold} {em_rise - ramp_lead} {ramp_hold} {em_fall} {ramp_stop}
+ {em_fall + 0.2u} {ramp_stop} {em_fall + 1.5u} {ramp_hold})
RRAMP ramp_source ramp_in 50
CRAMP ramp_in 0 20p

* power drawn from the bench, every supply, reference and bias
BPOWER power 0 V = v(vdd)*(-i(VVDD)) + v(vddl)*(-i(VVDDL)) + v(vrefh)*(-i(VREFH))
+ + v(vrefl)*(-i(VREFL)) + v(ibias)*5u + v(ramp_in)*(-i(VRAMP))
