tamcolumn whole column, one normal frame with OLED loads
.include spice/tamcolumn.spice
.include benches/parts/column_bench.spice
.include benches/parts/column_data.spice
.include benches/parts/oled.spice
.include benches/parts/column_dut.spice

.control
set num_threads=1
save v(power) v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
* Steps under 4 ns, as in the test frame. This only moves where ngspice 45 stops as a latch flips
* (failure note "Whole-column frame stopped with timestep too small").
tran 20n 58.9u 0 4n
set wr_singlescale
set wr_vecnames
meas tran power_average avg v(power) from=1u to=58.9u
let normal_frame_uw = power_average*1e6
print normal_frame_uw
wrdata anodes.txt v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
.endc
.end
