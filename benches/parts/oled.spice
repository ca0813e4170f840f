* Dual-loop tandem OLED for a 20 x 20 um anode (bench model)
*
* The values are the mean J-V fit of Table 2-3 and the dynamic elements of
* section 2.7.4.2 (CP of 50 nF/cm2 and RS of 3.3 ohm cm2, from 22 nF and 7.5 ohm
* on a 0.44 cm2 sample) in "Pixel design and characterization of
* high-performance tandem OLED microdisplays" (PhD thesis, The University of
* Edinburgh, 2019), section 2.7. Every value is scaled by the anode area.
*
* Loop 1 is the unit that turns on first (diode D behind Vbi1, leakage RP1 across),
* loop 2 the bulk-limited unit (J = K V^m behind Vbi2, leakage RP2 across).
* With the cathode at -5 V it draws about 45 nA from an anode at 3.3 V and
* about 30 pA from an anode at 0 V.

.subckt oled ANODE CATHODE
.param area=4e-6
.param rp1={4.8515e9 / area} rp2={5.2947e7 / area}
.param vbi1=1.317 vbi2=1.4868
.param js=1.7861e-11 ideality=5.96
.param kbulk={0.9136e-3 * area} mbulk=2.8555
.param cp={50e-9 * area} rs={3.3 / area}

R_s ANODE inner {rs}

* Each unit of the stack has its own geometric capacitance, 2 cp, so the series is cp. Without
* the one across loop 2 the node between the units had no capacitance and about 1e-13 S with the
* stack off, and whole-column frames stopped with "timestep too small".
C_p1 inner middle {2 * cp}
C_p2 middle CATHODE {2 * cp}

* loop 1
* The diode law is written out as a B source with the thermal voltage at 27 C and the 1 pS that
* ngspice puts across a junction. As a SPICE diode it stopped whole-column frames with "timestep
* too small" in dark rows, where it carries only 30 pA, while another anode fell.
V_bi1 inner diode_anode {vbi1}
B_1 diode_anode middle I={js * area} * (exp(min(v(diode_anode, middle) / {ideality * 0.025865}, 60)) - 1)
+ + 1e-12 * v(diode_anode, middle)
R_p1 inner middle {rp1}

* loop 2
V_bi2 middle bulk_anode {vbi2}
* The bulk law is written on a smooth maximum of V and 0 (1 mV wide), because a hard max() leaves
* the unit with no conductance once a Newton step takes V below 0, and the whole-column frame then
* stopped with "timestep too small". At the off point (0.19 V) the change is about 1e-5 relative.
B_bulk bulk_anode CATHODE I={kbulk} * pow(0.5 * (v(bulk_anode, CATHODE) + sqrt(v(bulk_anode, CATHODE) * v(bulk_anode, CATHODE) + 1e-6)), {mbulk})
R_p2 middle CATHODE {rp2}

* The fit holds at room temperature only, so the diode law stays at 27 C at every corner.
.ends oled
