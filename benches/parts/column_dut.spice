* Whole column with OLED loads and its sequencer, shared by the column and black-level frames
.model tam_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tamseq_cosim.vvp"]

.include benches/parts/trip_options.spice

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

