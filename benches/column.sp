tamcolumn whole column, one normal frame with OLED loads
.include spice/tamcolumn.spice
.include benches/parts/column_bench.spice
.include benches/parts/column_data.spice
.include benches/parts/oled.spice
.model tam_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tamseq_cosim.vvp"]

* A whole-column frame runs with the trapezoidal method at reltol 1e-3. With gear, or at reltol
* 1e-4, anode edges stopped the run with "timestep too small" at one corner or another.
.option method=trap reltol=1e-3

VTEST test 0 0

XDUT vdd vddl 0 vrefh vrefl ramp_in ibias clk rst_n frame test data0 data1 data2 data3 data4 data5 data6 data7
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ flags0 flags1 flags2 flags3 flags4 flags5 flags6 flags7 flags8 flags9 flags10 flags11 flags12 flags13 flags14 flags15 done tamcolumn

* OLED stack on every anode, cathode on the bench supply
VCATHODE cathode 0 -5
XOLED0 anode0 cathode oled
XOLED1 anode1 cathode oled
XOLED2 anode2 cathode oled
XOLED3 anode3 cathode oled
XOLED4 anode4 cathode oled
XOLED5 anode5 cathode oled
XOLED6 anode6 cathode oled
XOLED7 anode7 cathode oled
XOLED8 anode8 cathode oled
XOLED9 anode9 cathode oled
XOLED10 anode10 cathode oled
XOLED11 anode11 cathode oled
XOLED12 anode12 cathode oled
XOLED13 anode13 cathode oled
XOLED14 anode14 cathode oled
XOLED15 anode15 cathode oled

.control
set num_threads=1
save v(power) v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
tran 20n 58.9u
set wr_singlescale
set wr_vecnames
meas tran power_average avg v(power) from=1u to=58.9u
let normal_frame_uw = power_average*1e6
print normal_frame_uw
wrdata anodes.txt v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
.endc
.end
